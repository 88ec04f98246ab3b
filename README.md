# PassiveQuadOsc

PassiveQuadOsc is an L-band quadrature LC VCO on IHP SG13G2 for the transmit path of an ADS-B and UAT beacon radio. One oscillator covers the UAT channel at 978 MHz and the 1090ES channel at 1090 MHz from a 1.2 V supply (1.14 V to 1.26 V, -40 C to 85 C). It hands the up-converter I and Q through a passive RC polyphase hybrid, untrimmed.

An NMOS cross-coupled pair with a tail mirror drives a tank whose inductor is a lumped model (two 4 nH halves, Q of 10) outside the drawn circuit. A 2-bit switched cap_cmim bank tunes coarsely. NMOS MOS-diode varactors tune finely, AC-coupled to the tank through cap_cmim and biased from an rppd divider near 0.78 VDD, so their bias swings from inversion to depletion across vtune = 0.15 V to 1.05 V. The tail has a 3.4 mA leg and a 1.0 mA leg switched by the static pin boost, set by channel. An amplitude limiter in the bias cell takes current from the pair once the tank passes about 1 V peak differential, so the tank stays near 1 V at every band end and corner. Source followers drive a two-stage RC polyphase hybrid with staggered poles, which loads the mixer directly.

The whole circuit except the inductor is drawn by layout/pqo_top.py from the kit's parameterized cells, and every bench simulates its extracted netlist. model/pqo_vco.va is a Verilog-A model of the whole oscillator, whose parameters come from block runs of that netlist at each corner. doc/datasheet.rst is the user guide: ports, operating conditions, channel settings, results at every corner, the model, curves and the changes from the 0.18 um CMOS original.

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
| boost | input | Tail step, static: high for the 978 MHz channel (4.4 mA), low for 1090 MHz (3.4 mA) |
| vtune | input | Tuning voltage, 0.15 V to 1.05 V |
| tank_p, tank_n | inout | Tank nodes, to the inductor ends; the centre tap goes to vdd |
| i_p, i_n, q_p, q_n | output | Quadrature outputs. I (i_p - i_n) leads Q (q_p - q_n) by 90 degrees at both channels |

## Results

Every figure below marked extracted was simulated on the extracted netlist of the drawn circuit (layout/pqo_top.py, extracted by `signoff extract` and reduced by layout/reduce_extraction.py) in the CI run of commit c854681 on 2026-12-23 (`signoff run signoff/pqo.toml`, whole, at typ_1p20V_27C, slow_1p14V_m40C, fast_1p26V_m40C and slow_1p14V_85C). The circuit and layout have not changed since. The model rows come from the model bench, run one corner at a time on 2026-12-23 (`signoff sim signoff/pqo.toml model --corner CORNER`) on the same extraction. The value is the worst over the corners that the row covers.

| Row | Limit | Value | Worst corner | From | Bench |
|---|---|---|---|---|---|
| Oscillates from rest, typical (tank, peak differential) | at least 200 mV | 921.9 mV | typ_1p20V_27C | extracted | startup |
| Oscillates from rest, every corner | at least 200 mV | 896.6 mV | fast_1p26V_m40C | extracted | startup |
| Tuning range (margin of both channels inside a band word) | at least 0 MHz | 60.1 MHz | slow_1p14V_85C | extracted | channels |
| Start-up to 90 % of final amplitude | at most 100 ns | 13.8 ns | slow_1p14V_85C | extracted | startup |
| Quadrature error, both channels | at most 3 deg | 1.00 deg | typ_1p20V_27C | extracted | channels |
| Quadrature error, worst of 30 mismatch samples | at most 3 deg | 1.29 deg | typ_1p20V_27C | extracted | quadrature_mc |
| I/Q amplitude imbalance | at most 0.8 dB | 0.006 dB | fast_1p26V_m40C | extracted | channels |
| Output swing, I and Q each into 0.5 pF | at least 250 mV | 271.0 mV | fast_1p26V_m40C | extracted | channels |
| Supply power, typical | at most 18 mW | 16.49 mW | typ_1p20V_27C | extracted | startup |
| Phase noise at 1 MHz from 1090 MHz (stretch) | at most -112 dBc/Hz | -113.96 dBc/Hz | typ_1p20V_27C | estimate from .noise and Leeson's equation, on the extracted netlist | channels |
| Peak device voltage over every channels run (project row) | at most 1.65 V | 1.595 V (node X against vss) | fast_1p26V_m40C | extracted | channels |
| Disabled supply current (project row, signoff/pqo_top.toml) | at most 1 mA | 0.633 mA | | extracted | idle |
| Model against the circuit, frequency over tuning voltage, worst of 12 points | at most 1 % | 0.569 % | slow_1p14V_m40C | model and extracted | model |
| Model tuning margin, typical (project row, held for the model fault) | at least 0 MHz | 65.7 MHz | typ_1p20V_27C | model | model |

`signoff run signoff/pqo_top.toml` in the same CI run gives zero DRC errors, an LVS match and pqo_top.wiring_fF = 7226.5 fF. That CI run (`.ci/run` on a clean clone with an empty HOME) took 13.7 minutes on 8 cores, before the model bench was added. signoff prints the stretch phase-noise row as "met on the schematic"; its .noise run uses the same extracted netlist as the rest of the channels bench. The gate-to-bulk voltage of the pair and the followers (the tank node against the substrate) reaches 1.95 V and is not held by the device-voltage row; signoff/pending says why.

Four items stay in signoff/pending, each with its reason:

- The channel search misses a tuning step 0.15 V wide, a listed miss of its unit tests.
- The channels bench reads its frequencies before node X has fully settled where its time constant is long, with up to 0.52 MHz of drift left.
- The helper follower and limiter loops of pqo_bias have no loop-gain run, only transients.
- The gate-to-bulk voltage of the pair and followers reaches 1.95 V. The centre-tapped tank sets it by construction, and the datasheet states it as a reliability limit.

The channel settings found at typical are band word 2, boost high, vtune = 0.5709 V for 978 MHz, and band word 0, boost low, vtune = 0.5545 V for 1090 MHz. At fast_1p26V_m40C 1090 MHz moves to band word 1. The other corners are in doc/notes.rst.

| Bench | What it runs | Run time at typical, extracted |
|---|---|---|
| startup | Whole circuit enabled from rest with a 250 uA, 0.2 ns kick, 300 ns | 67 s (2.0 min on the netlist before reduction) |
| quadrature_mc | Drawn buffers and hybrid with the tank driven, AC at both channels, 30 mismatch samples | 31 s for all samples on one thread |
| channels | 16 band ends, two channel searches of three runs each, one .noise run | 17.7 min (11.0 min to 11.6 min a corner in the CI run) |
| idle | Whole circuit with en low, 50 ns | 22 s |
| model | Block runs of the extracted circuit (varactor gates, pair, tank per band word, limiter drive, hybrid parts), 16 model runs for the band ends, then 12 circuit runs from .ic against 12 model runs | 8.4 min (7.6 min to 10.7 min a corner at the other corners) |

Run times are wall-clock times of one ngspice thread a run, including signoff's own start-up, measured on 2026-12-23 with other runs sharing the machine.

## Use

You need ngspice, KLayout, OpenVAF, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with the packages in requirements.txt, and `signoff`. The `signoff` command is a tool that the project needs: it is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, with its reason.

- `make model` compiles model/pqo_vco.va with OpenVAF into build/model/pqo_vco.osdi, which the model bench loads.
- `make gds` draws the layout into build/gds/pqo_top.gds. `make extracted` extracts it with `signoff extract` and reduces the netlist into build/merged/pqo_top.spice, which every bench simulates.
- `make` extracts the layout and runs the channels bench at typical (about 15 minutes): it measures both tuning ends of every band word at both boost levels, finds the band word, boost level and tuning voltage for each channel, and prints the two settings. `make channels CORNER=slow_1p14V_m40C` does the same at another corner.
- `make test` runs the unit tests of the measurement package and then `signoff run` on signoff/pqo_top.toml and signoff/pqo.toml. This is what CI runs (.ci/run).
- `make startup` runs the start-up bench at one corner.
- `make crossings` runs the start-up, quadrature and channels benches at the seven crossings of the specification's ranges that CI does not run (doc/notes.rst has the results). They judge nothing.
- `make records` repeats the recorded runs of doc/notes.rst (drift, iref with en, varactor C(V), band bank, band word 0 stress) on the schematics, about 12 minutes. They are outside CI and judge nothing.
- `make layout-png` redraws doc/layout.png from the GDS.
- `make curves` runs the model's block runs and then the model over the whole tuning window at the four corners and at typical process over 1.14 V to 1.26 V and -40 C to 85 C, and the start-up bench at typical, and draws doc/tuning.png, doc/iq.png and doc/startup.png (benches/plot_curves.py). It is outside CI and judges nothing.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | One SPICE subcircuit a file, with the reason for each size beside the device |
| layout/ | pqo_core.py, pqo_bias.py, pqo_buffer.py and pqo_hybrid.py, one KLayout script a drawn block, each of which writes that block alone when run by itself; pqo_top.py, which places and wires them into the whole circuit except the inductor; primitives.py, the layer table and drawing helpers that they share; reduce_extraction.py, which merges parallel fingers of the extracted netlist and moves sub-femtofarad coupling caps to ground; extract.toml, the configuration used to extract |
| model/ | pqo_vco.va, the Verilog-A model |
| benches/ | ngspice decks and their scripts; records.toml runs the recorded benches, curves.toml the long records on the model |
| pqo/ | Measurement package: raw reader, sine fit, envelope, settling, quadrature, channel search, tank resonance, noise summary, Leeson estimate, deck runner, model parameter fits |
| signoff/ | pqo.toml (every row of the specification, the device-voltage row and the model tuning-margin row), pqo_top.toml (DRC, LVS and the disabled current of the drawn circuit), the copied limits, pending |
| tests/ | Unit tests, inputs in tests/cases, planted faults in tests/faults |
| doc/ | Datasheet, design review table, design notes, layout.png (made by `make layout-png`), and tuning.png, iq.png and startup.png (made by `make curves`) |
