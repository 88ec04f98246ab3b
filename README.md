# PassiveQuadOsc

PassiveQuadOsc is an L-band quadrature LC VCO on IHP SG13G2 for the transmit path of an ADS-B and UAT beacon radio. One oscillator covers the UAT channel at 978 MHz and the 1090ES channel at 1090 MHz from a 1.2 V supply (1.14 V to 1.26 V, -40 C to 85 C). It hands the up-converter I and Q through a passive RC polyphase hybrid, untrimmed.

An NMOS cross-coupled pair with a tail mirror drives a tank whose inductor is a lumped model (two 4 nH halves, Q of 10) outside the drawn circuit. A 2-bit switched cap_cmim bank tunes coarsely. NMOS MOS-diode varactors tune finely, AC-coupled to the tank through cap_cmim and biased from an rppd divider near 0.78 VDD, so their bias swings from inversion to depletion across vtune = 0.15 V to 1.05 V. The tail has a 3.4 mA leg and a 1.0 mA leg switched by the static pin boost, which is held high at both channels. The tail gates sit behind a 500 kOhm rppd filter, bypassed for about 1 us after en rises, which keeps the reference's flicker off the tail. An amplitude limiter in the bias cell takes current from the pair once half the tank amplitude passes 0.272 VDD, a ratio of rppd values set by a resistor string, plus the difference of its detectors' and replica's VGS, so the tank at the top of band word 0 stays within 1.11 V to 1.13 V peak differential at every corner. The enable switches of the tail take en through 5 kOhm, a soft start that lets the limiter catch the tank as it grows. Source followers drive a two-stage RC polyphase hybrid with staggered poles, which loads the mixer directly.

The whole circuit except the inductor is drawn from the kit's parameterized cells by one KLayout script a block, placed and wired by layout/pqo_top.py, and every bench simulates its extracted netlist. model/pqo_vco.va is a Verilog-A model of the whole oscillator, whose parameters come from block runs of that netlist at each corner. doc/datasheet.rst is the user guide: ports, operating conditions, channel settings, results at every corner, the model, curves and the changes from the 0.18 um CMOS original.

```
            vdd (centre tap)
               |
        tank_inductor (8 nH, Q 10)         vtune   b1 b0
           |              |                  |       |
  tank_p --+--------------+-- tank_n         |       |
     |   pqo_core: cross-coupled pair, varactors with coupling
     |   caps and divider, 2-bit cap bank  <-+-------+
     |        | tail
     |   pqo_bias: iref mirror, 3.4 mA + 1.0 mA boost leg, enable,  <-- iref, en, boost
     |             amplitude limiter on tank_p and tank_n
     |        | nbias
     +-> pqo_buffer: source followers --> pqo_hybrid: 2-stage polyphase --> i_p i_n q_p q_n
```

## Ports of pqo_top

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.20 V, 1.14 V to 1.26 V |
| iref | input | 20 uA reference current into a diode-connected NMOS; must be settled before en rises |
| en | input | Enable, active high, CMOS levels |
| b1, b0 | input | Band word, static; 0 is the highest band |
| boost | input | Tail step, static: hold it high (4.4 mA) at both channels; low gives 3.4 mA and is not a supported setting |
| vtune | input | Tuning voltage, 0.15 V to 1.05 V |
| tank_p, tank_n | inout | Tank nodes, to the inductor ends; the centre tap goes to vdd |
| i_p, i_n, q_p, q_n | output | Quadrature outputs. I (i_p - i_n) leads Q (q_p - q_n) by 90 degrees at both channels |

## Synthesizer mode

The band word that serves a channel moves with process, supply and temperature, so a radio cannot set the oscillator from a fixed table. The synthesizer mode adds what a phase-locked loop needs around pqo_top: pqo_divider, which turns the tank swing into a CMOS clock at a quarter of the tank frequency, and pqo_bandsel, a band-select search in standard cells that picks the band word at power-up with vtune held at mid-window. The phase detector, charge pump, loop filter and programmable divider stay outside the IP.

pqo_divider (ip/pqo_divider.spice) AC-couples each tank node through 54 fF of cap_cmim into a CMOS inverter held at its trip point by a 50 kOhm rppd. The tank_p side is squared by a second inverter and divided by two true-single-phase-clock stages. The tank_n side is a matched dummy, so both tank nodes carry the same load. en_div opens the inverters' foot devices, and with en_div low div_clk rests low. The divider is not drawn yet, so every bench simulates its schematic.

| Port | Direction | Description |
|---|---|---|
| tank_p, tank_n | input | Tank nodes, AC-coupled inside the cell |
| en_div | input | Enable, active high |
| div_clk | output | CMOS clock at f/4 |
| vdd, vss | supply | Shared with pqo_top |

pqo_bandsel (rtl/pqo_bandsel.sv) steps the band word through 0 to 3 after a rising edge of start. At each word it waits two reference cycles for the tank to settle, counts div_clk edges over the window and keeps the word whose count lies nearest target. It then drives that word on band and asserts done. A window with fewer than half the target's counts ends the search with fault asserted and band at word 0. Of two words at equal distance from target, the lower word is kept.

| Port | Direction | Description |
|---|---|---|
| clk_ref | input | Reference clock, 10 MHz to 40 MHz |
| rst_n | input | Reset, active low, asserted asynchronously and released on clk_ref inside |
| start | input | A rising edge, synchronous to clk_ref, starts a search; ignored while busy. A rising edge before the third clk_ref rising edge after rst_n is released is ignored, and busy stays low, so a start already high when reset is released does not count |
| channel | input | 0 for 978 MHz, 1 for 1090 MHz; static during a search. Since boost is held high at both channels the search does not use it, and the pin is kept for the loop that follows |
| window[2:0] | input | Window of 2^(window+3) reference cycles, 8 to 1024 |
| target[15:0] | input | Expected count over the window at the channel |
| div_clk | input | f/4 from pqo_divider, asynchronous to clk_ref |
| band[1:0] | output | Band word, to b1 and b0 |
| busy, done, fault | output | Search running; ended with a band word; ended with no valid count. done and fault stay until the next start |

Set target to round(f_channel x 2^(window+3) / (4 f_ref)), rounding halves up. At 40 MHz with an 8-cycle window this gives 49 for 978 MHz and 55 for 1090 MHz, and with the recommended 64-cycle window 391 and 436. One count is 4 f_ref / 2^(window+3) of tank frequency, 20 MHz with 8 cycles and 2.5 MHz with 64.

A word takes the window plus about six reference cycles: two to settle, about three for the count enable to come back from the div_clk domain, and one to compare. At 40 MHz with an 8-cycle window a search of four words ends about 1.41 us after the start edge (bandsel bench at typ_1p20V_27C, 2026-12-23). A window whose enable never comes back within 16 reference cycles counts as zero, so a stopped div_clk ends the search with fault instead of hanging it.

Connect band to b1 and b0, tie boost high, and connect tank_p and tank_n to the divider. Hold vtune at 0.6 V through the loop filter, raise en and en_div, release rst_n, and give start a rising edge once the tank runs (about 15 ns after en at the slowest corner) and at least three clk_ref cycles after rst_n is released. After done, close the loop on vtune.

## Results

Every figure below marked extracted was simulated on the extracted netlist of the drawn circuit (extracted by `signoff extract` and reduced by layout/reduce_extraction.py) in the clean-clone CI run of commit 0cf292d on 2026-12-24 (`signoff run signoff/pqo.toml`, whole, at typ_1p20V_27C, slow_1p14V_m40C, fast_1p26V_m40C and slow_1p14V_85C, with the lock beside the clone and an empty HOME; exit status 0). Later commits change only documents, two comments in ip/pqo_bias.spice and an unused-import waiver in pqo/enable.py; the CI run of commit 89a85ac gave the same figures. Both channels run with boost high. The value is the worst over the corners that the row covers. The margin is the distance from the limit as a percentage of it, or in the row's unit where the limit is 0. The project's targets (the architecture's section Margins) are judged over the four CI corners and the seven crossings of `make crossings`, which ran once on the same circuit (commit dcee118, whose circuit and benches are those of 0cf292d) on 2026-12-24 and whose figures are in doc/notes.rst (section Crossings). The divider is not drawn yet, so the rows that simulate it take its schematic.

| Row | Limit | Value | Margin | Project target | Worst corner | From | Bench |
|---|---|---|---|---|---|---|---|
| Oscillates from rest, typical (tank, peak differential) | at least 200 mV | 902.9 mV | 351 % | | typ_1p20V_27C | extracted | startup |
| Oscillates from rest, every corner | at least 200 mV | 868.2 mV | 334 % | | slow_1p14V_85C | extracted | startup |
| Tuning range (margin of both channels inside a band word) | at least 0 MHz | 59.5 MHz | 59.5 MHz | at least 40 MHz: met (62.2 MHz at the crossings) | slow_1p14V_85C | extracted | channels |
| Start-up to 90 % of final amplitude | at most 100 ns | 14.5 ns | 85.5 % | | slow_1p14V_85C | extracted | startup |
| Quadrature error, both channels | at most 3 deg | 1.00 deg | 66.6 % | | typ_1p20V_27C | extracted | channels |
| Quadrature error, worst of 30 mismatch samples | at most 3 deg | 1.22 deg | 59.3 % | | slow_1p14V_85C | extracted | quadrature_mc |
| I/Q amplitude imbalance | at most 0.8 dB | 0.006 dB | 99.2 % | | fast_1p26V_m40C | extracted | channels |
| Output swing, I and Q each into 0.5 pF | at least 250 mV | 289.7 mV | 15.9 % | at least 275 mV: met (284.5 mV at the crossings) | slow_1p14V_85C | extracted | channels |
| Supply power, typical | at most 18 mW | 16.66 mW | 7.4 % | at most 16.7 mW: met | typ_1p20V_27C | extracted | startup |
| Phase noise at 1 MHz from 1090 MHz (stretch) | at most -112 dBc/Hz | -114.15 dBc/Hz | 2.15 dB | at most -115 dBc/Hz: missed at slow_1p14V_85C (-114.80) and fast_1p26V_m40C (-114.15), and -112.78 dBc/Hz at the fast_1p14V_85C crossing | fast_1p26V_m40C | estimate from .noise and Leeson's equation, on the extracted netlist | channels |
| Loop stability, least phase margin of both bias loops | at least 45 deg | 74.5 deg | 65.5 % | at least 60 deg: met (loops is not run at the crossings) | fast_1p26V_m40C | extracted | loops |
| Peak device voltage over every channels run from rest (project row) | at most 1.65 V | 1.590 V (node X against vss) | 3.7 % | at most 1.60 V: met (1.586 V at the typ_1p26V_m40C crossing) | fast_1p26V_m40C | extracted | channels |
| Frequency drift still to go after the channels fit window, estimated from the settling before the tail-gate bypass opens, whose opening moves the frequency further (project row) | at most 100 kHz | 81.2 kHz | 18.8 % | | slow_1p14V_m40C | extracted | channels |
| Tail current error from 100 ns to 3 us after enable, bias cell with the tank held at vdd (project row) | at most 1 % | 0.50 % | 50.3 % | | fast_1p26V_m40C | pqo_bias schematic with its tail load | bias_enable |
| Disabled supply current (project row, signoff/pqo_top.toml) | at most 1 mA | 0.868 mA | 13.2 % | | fast_1p26V_m40C | extracted | idle |
| Model against the circuit, frequency over tuning voltage, worst of 12 points | at most 1 % | 0.644 % | 35.6 % | | slow_1p14V_m40C | model and extracted | model |
| Drift after the model bench's window, circuit and model (project row) | at most 100 kHz | 37.1 kHz | 62.9 % | | slow_1p14V_85C | model and extracted | model |
| Model tuning margin, typical (project row, held for the model fault) | at least 0 MHz | 65.7 MHz | 65.7 MHz | | typ_1p20V_27C | model | model_margin |
| Band select from rest, typical (reach margin of the chosen word, worse channel) | at least 0 MHz | 69.7 MHz | 69.7 MHz | | typ_1p20V_27C | extracted pqo_top, divider schematic, RTL in d_cosim | bandsel |
| Band select from rest, every corner | at least 0 MHz | 48.5 MHz | 48.5 MHz | | fast_1p26V_m40C | extracted pqo_top, divider schematic, RTL in d_cosim | bandsel |
| Logic bench failures | at most 0 | 0 | 0 | | | RTL in Icarus | logic |
| Logic outputs unknown two reference cycles after reset | at most 0 | 0 | 0 | | | RTL and Yosys netlist in Icarus | reset |
| Setup slack of the routed logic, 5 % derate | at least 0 ns | 0.359 ns | 0.359 ns | | slow Liberty | routed block | flow |
| Hold slack of the routed logic, 5 % derate | at least 0 ns | 0.096 ns | 0.096 ns | | fast Liberty | routed block | flow |
| Routing and antenna violations of the routed logic | at most 0 | 0 | 0 | | | routed block | flow |
| Divider: band frequencies from 0.8 GHz to 1.35 GHz not divided by exactly 4 (project row) | at most 0 | 0 | 0 | | | schematic | divider |
| Divider: highest frequency divided by 4 (project row) | at least 1.35 GHz | 2.80 GHz | 107 % | | slow_1p14V_m40C | schematic | divider |
| Divider: input load on each tank node (project row) | at most 25 fF | 9.87 fF | 60.5 % | | fast_1p26V_m40C | schematic | divider |
| Divider: duty of div_clk (project rows) | 45 % to 55 % | 49.69 % to 49.96 % | 10.4 % and 9.2 % | | slow_1p14V_m40C, fast_1p26V_m40C | schematic | divider |
| Divider: supply power at 1.25 GHz, typical (project row) | at most 0.6 mW | 0.143 mW | 76.2 % | | typ_1p20V_27C | schematic | divider |

`signoff run signoff/pqo_top.toml` in the same CI run ends in SIGNOFF PASS: zero DRC errors, an LVS match, the disabled-current row and the layout fault caught. `signoff run signoff/pqo.toml` ends in SIGNOFF PASS: all 29 rows of its spec check are met, the stretch row is printed, the lock check passes, and the three planted faults (two in the circuit, one in the logic) are caught. `make resistors` finds every drawn rppd within 0.01 % of its schematic value. signoff prints the command benches' rows (channels, loops, model, bandsel) as "met on the schematic", but those benches read pqo_top from $SIGNOFF_NETLIST, which holds the extracted netlist. The bias_enable bench simulates the pqo_bias schematic with the pair and the buffer's sinks as its load and the tank held at vdd, so the tail legs carry no swing. With the oscillator running, one run of the extracted circuit outside CI (band word 0, vtune 0.55 V, 2026-12-24) moved the tail current by at most 0.34 % at typ_1p20V_27C and 0.42 % at fast_1p26V_m40C from 100 ns to 3 us after en; it fell when the narrow bypass opened and was still creeping back at 3 us, and the frequency moved by 57.7 kHz and 48.4 kHz from the channels fit window to 3 us, mostly when the bypass opened.

The device-voltage row holds the gate of the pair and the followers against the substrate only while the device is off, following the VGS rule of the SG13G2 Process Specification (sections 2.1 and 2.2); that figure is at most 1.33 V. While the devices conduct, the tank node stands up to 1.94 V above the substrate, which the datasheet states.

signoff/pending lists, each with its reason:

- the channel search's miss of a tuning step 0.15 V wide, a listed miss of its unit tests
- the divider's layout, not drawn yet
- the divider's gate-to-bulk voltage while it is disabled and the oscillator runs, about 1.7 V by estimate and not simulated
- the project's phase-noise target, still missed after three recorded attempts

One of the project's targets is missed, recorded in doc/notes.rst (section Margins on the extracted circuit) with its cause: the phase-noise estimate at two CI corners and two crossings. The typical power and the swing at the crossings, missed before, are met by the cell's soft start, wider limiter replica and shorter buffer sinks (same section). A low-power setting (boost low at 1090 MHz) was tried on the earlier cell and dropped, because its swing fell to 240.2 mV at the fast_1p14V_85C crossing.

The channel settings found at typical are band word 2, boost high, vtune = 0.5720 V for 978 MHz, and band word 0, boost high, vtune = 0.5574 V for 1090 MHz. At fast_1p26V_m40C 1090 MHz moves to band word 1 and 978 MHz to band word 3. The datasheet lists every corner.

In the synthesizer mode the band search chose word 2 for 978 MHz and word 0 for 1090 MHz at all four corners. At fast_1p26V_m40C these differ from the words that the channels bench found there (3 and 1), and they still reach the channels by at least 48.5 MHz. During a search pqo_top and the divider draw at most 16.80 mW at typical and 17.73 mW at fast_1p26V_m40C, of which the divider is 0.10 mW to 0.15 mW. The flow's estimate for the logic is 1.43 mW at the typical Liberty, with its default activity and div_clk at the 333 MHz of the timing constraint, which takes the mode to 18.23 mW at typical, above the 18 mW that the project aims at for the mode. The logic counts only during the windows of a search, so the estimate is high, but no measured figure is at hand.

### Run time

The clean-clone CI run of commit 0cf292d (`time bash .ci/run` with an empty HOME and the lock beside the clone, 8 cores, nothing else running, 2026-12-24) took 51.9 minutes of wall time and 286.4 CPU-minutes of user time. That is over the 170 CPU-minutes that the margins issue allows. Most of the excess comes from the machine: this machine runs a thread about half as fast as the one that ran commit 714eed3 (142.9 CPU-minutes, 27.8 minutes of wall time). Commit 4b3df73, whose circuit and benches are those of 714eed3, took 273.4 CPU-minutes here (with other simulations sharing the machine for part of that run, so the 5 percent between the two runs of this machine is not a clean figure for the new cell), and the startup bench at typical, run alone here, took 1.91 min on commit 4b3df73 and 1.79 min on commit 0cf292d against 0.91 min a corner in the CI run of 714eed3. A second clean-clone CI run, of commit 89a85ac (which drops an unused-import waiver in pqo/enable.py and changes two comments in ip/pqo_bias.spice and the documents), also exited 0 with every row figure the same, in 57.2 minutes of wall time and 306.7 CPU-minutes on the same machine. A third, of commit 08bae56 (whose changes since 89a85ac are to documents only), exited 0 with every row figure the same in 38.1 minutes of wall time and 206.8 CPU-minutes, on 2026-12-24 on a machine of the same kind that ran nothing else, still over the 170 CPU-minutes. The table gives each bench's time a corner in the run of 0cf292d, taken from the first and last file times of each run folder. One ngspice run is one thread, so a run's wall time is close to its CPU time.

| Bench | What it runs | typ_1p20V_27C | slow_1p14V_m40C | slow_1p14V_85C | fast_1p26V_m40C |
|---|---|---|---|---|---|
| bandsel | Whole circuit with the divider and the logic in d_cosim, both channels searched and their tuning ends fitted in one transient of 3.69 us | 20.6 min | 24.7 min | 20.4 min | 22.6 min |
| startup | Whole circuit enabled from rest with a 250 uA, 0.2 ns kick, 300 ns | 1.9 min | 1.8 min | 1.9 min | 2.1 min |
| bias_enable | pqo_bias schematic with its tail load, en held for 3 us and raised again | 0.08 min | 0.07 min | 0.06 min | 0.08 min |
| quadrature_mc | Drawn buffers and hybrid with the tank driven, AC at both channels, 30 mismatch samples (sum of the samples) | 0.28 min | 0.39 min | 0.29 min | 0.32 min |
| channels | 16 band ends, two channel searches, one run for the pushing, two noise decks (23 transients) | 19.9 min | 20.9 min | 20.3 min | 20.2 min |
| loops | Helper loop by AC double injection, limiter loop by tone injection at three settings | 2.8 min | 3.2 min | 6.9 min | 3.0 min |
| model | Block runs, then 12 circuit runs from .ic against 12 model runs | 16.4 min | 17.9 min | 16.9 min | 16.9 min |
| model_margin | Block runs and the model's band ends at both tail steps | 4.7 min | | | |
| divider | Divider schematic at eight band frequencies, the search above 1.35 GHz and the disabled cell | 1.5 min | 1.5 min | 1.4 min | 1.7 min |
| logic | Self-checking testbench in Icarus, 1,883 checks | 0.75 min | | | |
| reset | Reset test on the RTL and on a Yosys netlist | 0.05 min | | | |
| flow | Stock OpenROAD flow on one core, then timing at the slow, fast and typical Liberty | 5.6 min | | | |

The planted faults rerun a bench at typical after rebuilding: pair_self_gated the startup bench, varactor_short_gate the model_margin bench, window_one_short the logic bench (288 s of wall time for the three). signoff/pqo_top.toml (DRC, LVS, extraction, the idle row and the layout fault) took about a minute.

## Use

You need ngspice, KLayout, OpenVAF, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with the packages in requirements.txt, and `signoff`. The `signoff` command is a tool that the project needs: it is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, with its reason.

- `make model` compiles model/pqo_vco.va with OpenVAF into build/model/pqo_vco.osdi, which the model bench loads.
- `make gds` draws the layout into build/gds/pqo_top.gds. `make extracted` extracts it with `signoff extract` and reduces the netlist into build/merged/pqo_top.spice, which every bench simulates.
- `make` extracts the layout and runs the channels bench at typical (about 9 minutes): it measures both tuning ends of every band word at both boost levels, finds the band word, boost level and tuning voltage for each channel, and prints the two settings. `make channels CORNER=slow_1p14V_m40C` does the same at another corner.
- `signoff sim signoff/pqo.toml loops --corner CORNER` runs the loop-gain bench of both bias loops at one corner.
- `signoff sim signoff/pqo.toml bias_enable --corner CORNER` runs the pqo_bias schematic with its tail load from en rising, through the opening of the tail-gate bypass, to 3 us and a second enable, and prints the tail current's settling and its largest error after 100 ns (a few seconds).
- `make test` runs the unit tests of the measurement package, `make resistors`, and then `signoff run` on signoff/pqo_top.toml and signoff/pqo.toml. This is what CI runs (.ci/run).
- `make startup` runs the start-up bench at one corner.
- `make bandsel` runs the whole circuit with the divider and the logic at typical (about 12 minutes), searches both channels and prints the chosen band word, boost, done, fault and reach margin of each. `make bandsel CORNER=fast_1p26V_m40C` does the same at another corner.
- `signoff sim signoff/pqo.toml divider --corner CORNER` runs the divider bench: the divider's schematic driven through the tank's resistance at 0.75 V peak differential, at eight frequencies from 0.8 GHz to 1.35 GHz and upward to find its top, about 1.5 minutes.
- `make logic` runs the band-select logic's self-checking testbench in Icarus, and `make reset` the reset test on the RTL and on a Yosys netlist of the kit's cells.
- `make crossings` runs the start-up, quadrature and channels benches at the seven crossings of the specification's ranges that CI does not run (doc/notes.rst has the results). They judge nothing.
- `make records` repeats the recorded runs of doc/notes.rst (drift, iref with en, varactor C(V), band bank, band word 0 stress) on the schematics, about 12 minutes. They are outside CI and judge nothing.
- `make resistors` compares every rppd of the extracted pqo_top, as the series sum of its drawn columns, with its schematic device through the kit's model at typical, and fails beyond 0.5 percent.
- `make layout-png` redraws doc/layout.png from the GDS.
- `make flow` runs the flow bench: flow/run.sh takes the band-select logic (rtl/pqo_bandsel.sv) through the stock OpenROAD flow for ihp-sg13g2 in the bench's folder, and benches/flow.py then reads the routed block at the kit's slow and fast Liberty, one corner a session, and prints the worst setup and hold slack, the routing and antenna violations, the cell count, the cell area and the power at typical. `flow/run.sh DIR synth` stops after synthesis and leaves the netlist in DIR/results/ihp-sg13g2/pqo_bandsel/base/1_2_yosys.v. `make bandsel-png` redraws doc/bandsel_layout.png from the flow's GDS.
- `make curves` runs the model's block runs and then the model over the whole tuning window at the four corners and at typical process over 1.14 V to 1.26 V and -40 C to 85 C, and the start-up bench at typical, and draws doc/tuning.png, doc/iq.png and doc/startup.png (benches/plot_curves.py). It is outside CI and judges nothing.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | One SPICE subcircuit a file, with the reason for each size beside the device |
| layout/ | pqo_core.py, pqo_bias.py, pqo_buffer.py and pqo_hybrid.py, one KLayout script a drawn block, each of which writes that block alone when run by itself; pqo_top.py, which places and wires them into the whole circuit except the inductor; primitives.py, the layer table and drawing helpers that they share; reduce_extraction.py, which merges parallel fingers of the extracted netlist and moves sub-femtofarad coupling caps to ground; rppd.py, the kit's rppd resistance; resistor_values.py, which compares the drawn rppd chains with the schematic; extract.toml, the configuration used to extract |
| model/ | pqo_vco.va, the Verilog-A model |
| rtl/ | pqo_bandsel.sv, the band-select logic; pqo_osc_model.sv, the behavioural oscillator and divider; pqo_bandsel_tb.sv, the self-checking testbench; pqo_bandsel_reset_tb.sv, the reset test |
| flow/ | config.mk, constraint.sdc and the small Tcl files that run the stock OpenROAD flow on the band-select logic, and run.sh, which runs it in a folder given as its argument |
| benches/ | ngspice decks and their scripts (bandsel_cosim.sv wraps the logic for d_cosim); records.toml runs the recorded benches, curves.toml the long records on the model |
| pqo/ | Measurement package: raw reader, sine fit, envelope, settling, quadrature, channel search, tank resonance, noise summary, Leeson estimate, deck runner, model parameter fits, divider edges and load, band-select readings, logic and flow report readers, tail settling after enable, the off-state gate voltage of the pair and followers, and device lookup in flat and hierarchical netlists (folded resistor chains included) |
| signoff/ | pqo.toml (every row of the specification, the device-voltage, settling, model tuning-margin and divider rows), pqo_top.toml (DRC, LVS and the disabled current of the drawn circuit), the copied limits, pending |
| tests/ | Unit tests, inputs in tests/cases, planted faults in tests/faults |
| doc/ | Datasheet, design review table, design notes, layout.png (made by `make layout-png`), bandsel_layout.png (made by `make bandsel-png`), and tuning.png, iq.png and startup.png (made by `make curves`) |
