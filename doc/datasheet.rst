PassiveQuadOsc datasheet
========================

PassiveQuadOsc is an L-band quadrature LC VCO on IHP SG13G2 for the transmit
path of an ADS-B and UAT beacon radio. One oscillator covers the UAT channel
at 978 MHz and the 1090ES channel at 1090 MHz. It hands the up-converter I and
Q within 3 degrees, untrimmed, from a 1.2 V supply (1.14 V to 1.26 V) over
-40 C to 85 C.

An NMOS cross-coupled pair with a mirrored tail drives an LC tank. You supply
the tank inductor, two 4 nH halves with a Q of 10 and the centre tap on vdd.
A 2-bit switched capacitor bank sets the band, and MOS-diode varactors tune
within it. Each varactor gate is AC-coupled to its tank node and biased from
a resistor divider near 0.78 VDD, while vtune drives the joined source and
drain. An amplitude limiter holds the tank near 1 V peak differential. Source
followers buffer the tank into a two-stage RC polyphase hybrid, whose four
outputs drive the mixer directly.

Block diagram
-------------

::

               vdd (centre tap)
                  |
           tank inductor (2 x 4 nH, Q 10), outside the IP
              |                 |
     tank_p --+-----------------+-- tank_n          vtune    b1 b0
        |                                             |        |
        +-- pqo_core: cross-coupled pair, varactors   |        |
        |   with coupling caps and divider,  <--------+--------+
        |   2-bit capacitor bank
        |        | tail
        +-- pqo_bias: iref mirror, 3.4 mA leg and      <-- iref, en, boost
        |   1.0 mA boost leg behind a tail-gate
        |   filter, amplitude limiter
        |        | nbias
        +-> pqo_buffer: source followers, 4.5 mA sinks
                 |
                 +-> pqo_hybrid: two RC stages --> i_p i_n q_p q_n

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.20 V nominal, 1.14 V to 1.26 V
   * - iref
     - input
     - 20 uA reference current into a diode-connected NMOS. It must be
       settled before en rises.
   * - en
     - input
     - Enable, active high, CMOS levels
   * - b1, b0
     - input
     - Band word, static. Word 0 is the highest band.
   * - boost
     - input
     - Tail step, static. Hold it high (4.4 mA) at both channels. Low gives
       3.4 mA, which is not a supported setting (see Setting a channel).
   * - vtune
     - input
     - Tuning voltage, 0.15 V to 1.05 V. Frequency rises with vtune.
   * - tank_p, tank_n
     - inout
     - Tank nodes, to the two ends of the inductor
   * - i_p, i_n, q_p, q_n
     - output
     - Quadrature outputs, each loaded by 0.5 pF. I (i_p - i_n) leads
       Q (q_p - q_n) by 90 degrees at both channels.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Value
   * - Supply
     - 1.14 V to 1.26 V
   * - Temperature
     - -40 C to 85 C
   * - Reference current
     - 20 uA into iref
   * - Tank inductor
     - Two uncoupled 4 nH halves, 2.6 ohm each (Q of 10 at 1034 MHz),
       centre tap on vdd
   * - Output load
     - 0.5 pF per output to vss
   * - Control pins b1, b0, boost, en
     - CMOS levels, driven through 1 kOhm or less
   * - vtune source
     - 0.15 V to 1.05 V through 1 kOhm or less

Every result below assumes this inductor. A different inductance or Q moves
the bands, the amplitude and the start-up margin, and has not been simulated.

Operation
---------

Enable
~~~~~~

Apply vdd and iref, set b1, b0, boost and vtune, then raise en. In the
start-up bench a 50 fC kick into tank_p at enable stands in for noise, and
the tank reaches 90 percent of its final amplitude within 15 ns at every
corner. With en low the IP draws at most 0.868 mA from vdd (extracted,
``signoff run signoff/pqo_top.toml`` in the clean-clone CI run of commit
0cf292d, 0.792 mA to 0.868 mA over typ_1p20V_27C, slow_1p14V_85C and
fast_1p26V_m40C). Most of it is the helper follower's 0.43 mA load and the
node X dividers' 0.25 mA, which stay on so that enable is fast.

Setting a channel
~~~~~~~~~~~~~~~~~

Four band words split the tuning range. On the model each word spans
128 MHz to 239 MHz over the vtune window, and neighbouring words overlap, so
each channel lies inside at least one word at every corner with at least
59 MHz to spare (extracted). Hold boost high at both channels. The amplitude
limiter holds the tank at every band end, so the larger tail current only
raises the swing and the limiter's share. Choose the band word by corner,
then close the loop on vtune. Boost low at 1090 MHz would save 1.2 mW, but
its swing fell to 240 mV at 1.14 V and 85 C (fast_1p14V_85C, make crossings
on the cell before its soft start, commit 5de5021, 2026-12-24), below the
250 mV that the output needs, so it is not offered.

.. list-table:: Channel settings found on the extracted circuit (channels bench, clean-clone CI run of commit 0cf292d, 2026-12-24)
   :header-rows: 1

   * - Corner
     - 978 MHz: band, boost, vtune
     - 1090 MHz: band, boost, vtune
   * - typ_1p20V_27C
     - 2, high, 0.5720 V
     - 0, high, 0.5574 V
   * - slow_1p14V_m40C
     - 2, high, 0.5693 V
     - 0, high, 0.5175 V
   * - slow_1p14V_85C
     - 2, high, 0.6266 V
     - 0, high, 0.5719 V
   * - fast_1p26V_m40C
     - 3, high, 0.6880 V
     - 1, high, 0.7209 V

A PLL that drives vtune can start from these settings. If the loop reaches
either end of the window, step the band word (word 0 is the highest band)
and let it settle again. The tuning curves of every word at every corner are
in the plots below.

Supply and temperature
~~~~~~~~~~~~~~~~~~~~~~

The varactor divider follows vdd, so the supply pushes the frequency. With
the typical settings held at typical process, the model gives about
-180 MHz/V at the 978 MHz setting and -260 MHz/V at the 1090 MHz setting,
and -0.10 MHz/C and -0.15 MHz/C over temperature (make curves, 2026-12-23, on
the circuit before the node X dividers were made stiffer and the limiter filter
smaller; make curves was not run again).
A PLL tracks both, but 10 mV of supply ripple moves the carrier by 2 MHz to
3 MHz, so give the IP a quiet supply or a loop bandwidth that covers the
ripple. These are model figures, which read up to 0.57 percent high at
mid-tuning.

Synthesizer mode
----------------

The band word that serves a channel moves with the corner (see Setting a
channel), so a radio cannot use a fixed table. In the synthesizer mode two
more blocks sit beside pqo_top. pqo_divider turns the tank swing into a CMOS
clock at a quarter of the tank frequency, for the loop's own divider and for
the band search. pqo_bandsel is standard-cell logic that picks the band word
at power-up while the loop filter holds vtune at 0.6 V. The phase detector,
charge pump, loop filter and programmable divider are yours.

::

   tank_p, tank_n --> pqo_divider --> div_clk (f/4) --> your loop's divider
                                        |
   clk_ref, rst_n, start, channel,      v
   window, target -------------> pqo_bandsel --> band[1:0] to b1 b0,
                                                 busy, done, fault

Each tank node drives a self-biased CMOS inverter through 54 fF of cap_cmim.
The tank_p side is squared and divided by two true-single-phase-clock stages,
and the tank_n side is a matched dummy, so both nodes carry the same load.
The divider is not drawn yet. Its figures below are from its schematic.

.. list-table:: pqo_divider ports
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Description
   * - tank_p, tank_n
     - input
     - Tank nodes, AC-coupled inside the cell
   * - en_div
     - input
     - Enable, active high. With en_div low div_clk rests low and the cell
       draws leakage only.
   * - div_clk
     - output
     - CMOS clock at f/4
   * - vdd, vss
     - supply
     - Shared with pqo_top

.. list-table:: pqo_bandsel ports
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Description
   * - clk_ref
     - input
     - Reference clock, 10 MHz to 40 MHz
   * - rst_n
     - input
     - Reset, active low. It clears every register at once, including the
       div_clk side, and is released on clk_ref inside.
   * - start
     - input
     - A rising edge, synchronous to clk_ref, starts a search. It is ignored
       while busy. A rising edge before the third clk_ref rising edge after
       rst_n is released is ignored, and busy stays low, so a start that is
       already high when reset is released does not count.
   * - channel
     - input
     - 0 for 978 MHz, 1 for 1090 MHz, static during a search. The search
       does not use it, because boost is held high at both channels.
   * - window[2:0]
     - input
     - Count window of 2^(window+3) reference cycles, 8 to 1024
   * - target[15:0]
     - input
     - Expected count over the window at the channel
   * - div_clk
     - input
     - From pqo_divider, asynchronous to clk_ref
   * - band[1:0]
     - output
     - Band word, to b1 and b0
   * - busy, done, fault
     - output
     - Search running, ended with a band word, ended with no valid count.
       done and fault stay until the next start.

Set target to round(f_channel x 2^(window+3) / (4 f_ref)), with halves
rounded up. At 40 MHz and an 8-cycle window that is 49 for 978 MHz and 55
for 1090 MHz. One count is 4 f_ref / 2^(window+3) of tank frequency, 20 MHz
with 8 cycles. A 64-cycle window (2.5 MHz, targets 391 and 436 at 40 MHz) is
recommended.

To run a search, connect band to b1 and b0, hold boost high and vtune at
0.6 V, raise en and en_div, release rst_n, and give start a rising edge once
the tank runs and at least three clk_ref cycles after rst_n is released.
The logic steps the band word from 0 to 3. At each word it waits two
reference cycles, counts div_clk edges over the window, and keeps
the word whose count lies nearest target. Of two words at equal distance from target, the lower word is kept. Each word takes the window plus
about six reference cycles, so at 40 MHz with 8 cycles the search ends about
1.41 us after the start edge, with done high and the chosen word on band.
Then close the loop on vtune.

A window with fewer than half the target's counts ends the search with fault
high, done low and band at word 0. A window whose count enable does not come
back from the div_clk domain within 16 reference cycles counts as zero, so a
stopped oscillator or divider ends the search with fault rather than hanging
it or handing over an old count.

.. list-table:: Synthesizer mode results (clean-clone CI run of commit 0cf292d, 2026-12-24; divider schematic, extracted pqo_top, boost held high)
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - Limit
     - Value
     - Corner
   * - Band select from rest, reach margin of the chosen word, worse channel, typical
     - at least 0 MHz
     - 69.7 MHz
     - typ_1p20V_27C
   * - Band select from rest, every corner
     - at least 0 MHz
     - 48.5 MHz
     - fast_1p26V_m40C
   * - Window count against the tank frequency fitted over its window
     -
     - 0.90 counts
     - typ_1p20V_27C
   * - Supply power of pqo_top and pqo_divider during a search
     -
     - 17.73 mW
     - fast_1p26V_m40C
   * - Power of the logic (flow estimate, typical Liberty, default activity)
     -
     - 1.43 mW
     - typical
   * - Divider: frequencies from 0.8 GHz to 1.35 GHz not divided by exactly 4
     - 0
     - 0
     - every corner
   * - Divider: highest frequency divided by 4 (search stops at 4.15 GHz)
     - at least 1.35 GHz
     - 2.80 GHz
     - slow_1p14V_m40C
   * - Divider: input load on each tank node
     - at most 25 fF
     - 9.87 fF
     - fast_1p26V_m40C
   * - Divider: duty of div_clk
     - 45 % to 55 %
     - 49.69 % to 49.96 %
     - every corner
   * - Divider: supply power at 1.25 GHz, typical
     - at most 0.6 mW
     - 0.143 mW
     - typ_1p20V_27C
   * - Logic bench failures
     - 0
     - 0
     -
   * - Outputs unknown two reference cycles after reset, RTL and netlist
     - 0
     - 0
     -
   * - Setup slack of the routed logic, 5 % derate
     - at least 0 ns
     - 0.359 ns
     - slow Liberty
   * - Hold slack of the routed logic, 5 % derate
     - at least 0 ns
     - 0.096 ns
     - fast Liberty
   * - Routing and antenna violations
     - 0
     - 0
     -

.. list-table:: Band words chosen by the search, 40 MHz reference, 8-cycle window, vtune 0.6 V (same run)
   :header-rows: 1

   * - Corner
     - 978 MHz: word, reach margin
     - 1090 MHz: word, reach margin
   * - typ_1p20V_27C
     - 2, 69.7 MHz
     - 0, 89.5 MHz
   * - slow_1p14V_m40C
     - 2, 58.2 MHz
     - 0, 103.5 MHz
   * - slow_1p14V_85C
     - 2, 58.0 MHz
     - 0, 102.5 MHz
   * - fast_1p26V_m40C
     - 2, 48.5 MHz
     - 0, 73.7 MHz

The reach margin is the smaller of the channel minus the frequency at
vtune = 0.15 V and the frequency at vtune = 1.05 V minus the channel, in the
chosen word. The logic's power is the flow's estimate at the typical Liberty
with its default switching activity, and it takes the mode to 18.23 mW at
typical (16.80 mW measured plus 1.43 mW), above the 18 mW the mode aims at. With en_div low while the
oscillator runs, the divider's amplifier inputs rest at vdd with the tank
swing on top (about 1.7 V gate to bulk at fast_1p26V_m40C, an estimate), so
keep en_div high whenever en is high.

Results
-------

Each figure says where it comes from: the extracted netlist of the drawn
circuit, or the Verilog-A model. The figures come from the clean-clone CI run
of commit 0cf292d on 2026-12-24 (``signoff run signoff/pqo.toml``, whole), in
which every bench simulated the extracted netlist of pqo_top. Both channels
run with boost high. The I/Q amplitude imbalance is 0.006 dB or less at every
corner.

.. list-table:: Results at each corner
   :header-rows: 1
   :widths: 30 12 12 12 12 12 10

   * - Figure
     - Limit
     - typ_1p20V_27C
     - slow_1p14V_m40C
     - slow_1p14V_85C
     - fast_1p26V_m40C
     - From
   * - Tank amplitude from rest (peak differential, band word 3, vtune 0.15 V)
     - at least 200 mV
     - 903 mV
     - 900 mV
     - 868 mV
     - 936 mV
     - extracted
   * - Start-up to 90 percent of final amplitude
     - at most 100 ns
     - 11.2 ns
     - 13.2 ns
     - 14.5 ns
     - 8.6 ns
     - extracted
   * - Tuning margin of both channels inside a band word
     - at least 0 MHz
     - 68.9 MHz
     - 59.6 MHz
     - 59.5 MHz
     - 71.0 MHz
     - extracted
   * - Quadrature error, worse channel
     - at most 3 deg
     - 1.001 deg
     - 0.669 deg
     - 0.813 deg
     - 0.623 deg
     - extracted
   * - Quadrature error, worst of 30 mismatch samples
     - at most 3 deg
     - 1.219 deg
     - 1.071 deg
     - 1.220 deg
     - 0.873 deg
     - extracted
   * - Output swing, I and Q each, peak differential into 0.5 pF, worse channel
     - at least 250 mV
     - 296.5 mV
     - 299.7 mV
     - 289.7 mV
     - 306.9 mV
     - extracted
   * - Tank at the 978 MHz and 1090 MHz settings
     -
     - 977 mV, 1052 mV
     - 1003 mV, 1090 mV
     - 973 mV, 1065 mV
     - 982 mV, 1049 mV
     - extracted
   * - Limited tank at the top of band word 0, boost high
     -
     - 1114 mV
     - 1130 mV
     - 1118 mV
     - 1113 mV
     - extracted
   * - Least sink VDS over every run, boost high
     -
     - 0.196 V
     - 0.119 V
     - 0.147 V
     - 0.240 V
     - extracted
   * - Supply power, enabled
     - at most 18 mW at typical
     - 16.66 mW
     - 15.61 mW
     - 15.78 mW
     - 17.57 mW
     - extracted
   * - Peak device voltage (node X against vss)
     - at most 1.65 V
     - 1.529 V
     - 1.486 V
     - 1.472 V
     - 1.590 V
     - extracted
   * - Least phase margin of the two bias loops
     - at least 45 deg
     - 76.6 deg
     - 78.7 deg
     - 79.1 deg
     - 74.5 deg
     - extracted
   * - Tail current error from 100 ns to 3 us after enable, bias cell with
       the tank held at vdd
     - at most 1 percent
     - 0.29 %
     - 0.43 %
     - 0.32 %
     - 0.50 %
     - pqo_bias schematic
   * - Phase-noise estimate at 1 MHz from 1090 MHz
     - -112 dBc/Hz (goal)
     - -116.45 dBc/Hz
     - -115.71 dBc/Hz
     - -114.80 dBc/Hz
     - -114.15 dBc/Hz
     - estimate, extracted
   * - Model against the circuit, worst frequency error over 12 points
     - at most 1 percent
     - 0.463 %
     - 0.644 %
     - 0.579 %
     - 0.427 %
     - model and extracted

The tail-current row holds the tank at vdd, so the tail legs carry no swing.
With the oscillator running, one run of the extracted circuit outside CI
(band word 0, vtune 0.55 V, 2026-12-24) moved the tail current by at most
0.34 % at typ_1p20V_27C and 0.42 % at fast_1p26V_m40C from 100 ns to 3 us
after en. It fell when the narrow bypass opened and was still creeping back
at 3 us. The frequency moved by 57.7 kHz and 48.4 kHz from the channels
bench's fit window to 3 us, mostly when the bypass opened, which the drift
estimate of that bench, taken before the bypass opens, does not include.

The specification states the power limit at the typical corner only. The
crossings of the supply, temperature and process ranges that CI does not run
were run once on this circuit (``make crossings``, commit dcee118, 2026-12-24).
Every row holds there too. The thinnest figures there are the drift left at
the channels bench's window, 95.2 kHz at fastmos_slowrc_1p26V_m40C against
100 kHz, and the phase-noise estimate at fast_1p14V_85C, -112.78 dBc/Hz; the
swing is at least 284.5 mV.

Phase noise
~~~~~~~~~~~

ngspice has no periodic noise analysis, so the phase noise is an estimate.
It combines Leeson's equation, with the tank Q and power of the channels run
and a noise factor that counts the pair and every current that the tail node
carries (the mirror legs and the amplitude limiter), with the FM noise of the
varactor dividers and the vtune source (1 kOhm) through the tuning gain, and
of the tail noise at the offset through the measured pushing by tail current.
At typical the estimate is -116.45 dBc/Hz at 1 MHz from 1090 MHz:

.. list-table:: Phase-noise terms at 1 MHz from 1090 MHz, typical and fast_1p26V_m40C (CI run of commit 0cf292d)
   :header-rows: 1

   * - Term
     - typ_1p20V_27C
     - fast_1p26V_m40C
   * - Tank
     - -135.69 dBc/Hz
     - -136.42 dBc/Hz
   * - Pair
     - -133.29 dBc/Hz
     - -133.60 dBc/Hz
   * - Mirror legs near twice the carrier
     - -125.58 dBc/Hz
     - -125.21 dBc/Hz
   * - Limiter near twice the carrier
     - -128.30 dBc/Hz
     - -127.60 dBc/Hz
   * - Node X dividers
     - -120.96 dBc/Hz
     - -122.48 dBc/Hz
   * - vtune source, 1 kOhm
     - -120.24 dBc/Hz
     - -121.36 dBc/Hz
   * - Mirror legs and tail-gate filter through pushing
     - -142.12 dBc/Hz
     - -121.45 dBc/Hz
   * - Limiter through pushing
     - -138.64 dBc/Hz
     - -118.90 dBc/Hz
   * - Total
     - -116.45 dBc/Hz
     - -114.15 dBc/Hz

The pushing is 0.45 MHz/mA at typical and 3.2 MHz/mA to 4.4 MHz/mA at the
other corners, so the low-frequency noise of the limiter (its replica
follower, mirror diode and detectors) and of the 500 kOhm tail-gate filter
sets the estimate there. The vtune share is that of 1 kOhm of thermal noise,
so a noisier loop filter raises it.

Device voltages
~~~~~~~~~~~~~~~

Every sg13_lv device is held to 1.65 V on VGS, VGD and VDS, the limit that
the SG13G2 Process Specification gives for its low-voltage MOS (sections 2.1
NMOS and 2.2 PMOS: VGS at most 1.65 V at 125 C, drain-source breakdown at
least 2.0 V). Over every channels run, each started from rest, the largest is
1.590 V, node X (the varactor gate) against vss at fast_1p26V_m40C.

The gates of the pair and of the followers sit on the tank nodes, and the
tank's centre tap is on vdd, so they stand up to 1.94 V above the substrate
at fast_1p26V_m40C. The specification states no limit for the gate against
the bulk. While a device conducts, its inverted channel shields the gate from
the substrate and the oxide sees VGS and VGD, which the 1.65 V limit holds.
The gate-to-bulk voltage is therefore held only while the device is off
(drain current below 100 nA a square and the gate at most 1.0 V above the
lower of source and drain), where it reaches at most 1.33 V. If your
product needs a lifetime figure for the gate oxide against the substrate,
qualify it on the kit's data, because the specification gives no such rule.

Behavioural model
-----------------

model/pqo_vco.va is a Verilog-A model of pqo_top with its inductor, compiled
by OpenVAF (``make model`` writes build/model/pqo_vco.osdi). Load it in
ngspice with ``pre_osdi`` and instantiate it with the ports tank_p, tank_n,
i_p, i_n, q_p, q_n, vtune, b1, b0, boost, vdd and vss. It holds:

* the inductor halves with their series resistance
* each varactor branch: the coupling cap, the gate divider, and a fitted gate
  C(V) whose terms are quadratics in vtune
* the capacitance and loss of the rest of the tank, per band word
* the pair as a tanh current whose amplitude falls with the tank envelope,
  as the limiter makes it
* the followers as a gain and an output resistance, and the hybrid's
  resistors and capacitors

The model bench writes a model card for each corner (pqo_vco_card.lib in its
run folder). Its parameters come from block runs of the extracted netlist at
that corner and never from the frequencies that the model is compared with:
AC sweeps of the varactor gates held by sources, a DC sweep of the pair, AC
runs of the tank at each band word, tank drives at seven amplitudes for the
limiter, and the hybrid's devices as sized in its netlist. The model has no
enable, bias start-up or noise, and its outputs are not judged, so use it for
frequency against tuning voltage, supply and temperature, not for start-up
or quadrature figures.

The model bench starts both the extracted circuit and the model from the same
initial tank step and fits both over 120 ns to 160 ns. By then node X has
settled, and the model moves by at most 37.1 kHz between that window and
400 ns. The model's amplitude reads 2.8 % to 3.6 % low (CI run of commit
0cf292d), because its
limiter fit already holds the loss of the node X dividers that its varactor
branches add again, so do not use it for amplitude.

Curves
------

The curves come from ``make curves``, which runs the model bench's block runs
at each corner and then the model over the whole tuning window (model), and
the start-up bench on the extracted circuit at typical. They were made before
the node X dividers were made stiffer and before the bias cell got its
tail-gate filter, resistor-string threshold and soft start, and ``make
curves`` was not run again, so they show the earlier circuit.

.. figure:: tuning.png

   Tuning curves of the four band words at the four corners, and the
   frequency at the typical channel settings against supply and temperature
   at typical process. Model, from make curves.

.. figure:: iq.png

   I and Q at the 1090 MHz setting, typical. Model, from make curves.

.. figure:: startup.png

   Start-up from rest at typical, band word 3, vtune 0.15 V. Extracted, from
   make curves (the start-up bench).

.. figure:: layout.png

   Layout of pqo_top (make layout-png).

Changes from the 0.18 um CMOS original
---------------------------------------

PassiveQuadOsc is derived from the doctoral dissertation "High-Power
High-Efficiency Multi-Functional CMOS Radio Frequency Integrated Circuits for
Wireless Communication of Unmanned Aircraft System (UAS)" by Palash Roy, North
Dakota State University, 2017. It follows the cross-coupled VCO type-2 of
Chapter 2 (Figure 2.4, Table 4) and the passive hybrid of Section 4.3.2, and it
serves the same two channels, 978 MHz UAT and 1090 MHz 1090ES (Section 1.2).

The original figures below are typed in from the dissertation. Its VCO figures
are measured on the fabricated chip, and its hybrid figures are simulated.
Where the dissertation gives no figure, the table says "not stated". The limits
given for this IP are those of the specification.

.. list-table::
   :header-rows: 1
   :widths: 12 28 28 32

   * - Aspect
     - Original
     - This IP
     - Reason
   * - Process
     - 0.18 um CMOS (Section 2.3, Table 4).
     - IHP SG13G2, 130 nm. Low-voltage sg13_lv MOS, rppd resistors and
       cap_cmim MIM capacitors only, drawn from the PDK's parameterized cells.
     - The specification targets SG13G2 and these device types. The kit's
       process specification allows 1.65 V on VGS of sg13_lv devices and
       gives 2.0 V as the least drain-source breakdown, so every device is
       held to 1.65 V. That limit drives the supply, tuning and amplitude
       choices below.
   * - Supply
     - 1.8 V (Section 2.3).
     - 1.20 V, 1.14 V to 1.26 V, over -40 C to 85 C.
     - The original 1.8 V is already above the 1.65 V that sg13_lv devices
       take. The drains of the pair swing above vdd by half the tank
       amplitude, so even at 1.2 V the tank must be held near 1 V peak
       differential. The tank nodes still reach about 1.91 V against the
       substrate (see Device voltages).
   * - Frequency and tuning range
     - 980 MHz to 1100 MHz, a span of 120 MHz in one continuous range
       (Section 2.3, Table 4). Section 4.3.1 gives 978 MHz to 1100 MHz.
     - Four overlapping bands selected by b1 and b0, from about 850 MHz
       (band word 3, slow_1p14V_m40C) to 1260 MHz (band word 0,
       fast_1p26V_m40C) on the model. Each word spans 128 MHz to 239 MHz
       over the vtune window. Both channels lie inside the window of some
       band word at every corner, with at least 60 MHz to spare
       (extracted).
     - The two channels are 112 MHz apart, and the corners move the whole
       frequency plan by about 4 percent either way (cap_cmim alone by
       10 percent). One continuous range of 0.9 V cannot hold both channels
       at every corner without trimming.
   * - Tuning voltage
     - 0 V to 3.6 V (Section 2.3, Figure 2.13).
     - vtune from 0.15 V to 1.05 V.
     - The specification sets the window inside the lowest supply of
       1.14 V. The original 3.6 V is twice its own supply and would exceed
       the 1.65 V limit here. The narrow window is why the varactor bias
       and the band bank are needed.
   * - Varactor
     - Diode-connected NMOS devices TN3 and TN4, 150 um, used through
       accumulation, depletion and inversion (Section 2.2.4, Figure 2.8).
       They were chosen over the kit varactor for lower loss
       (Section 2.2.2). Gate bias and coupling are not stated.
     - sg13_lv_nmos MOS diodes, 720 um x 0.5 um per side, with source and
       drain joined on vtune. Each gate (node X) is AC-coupled to its tank
       node through 10 pF of cap_cmim and biased by an rppd divider near
       0.78 VDD with 1.7 kOhm Thevenin resistance.
     - The tank common mode sits at vdd, so a gate tied to the tank would
       put the capacitance step near vtune = VDD minus one threshold, close
       to the top of the window and moving with the supply. The coupling cap
       lets the divider place the gate one threshold above the middle of the
       window, which keeps the step inside 0.15 V to 1.05 V at every corner
       (at VDD/2 it fell below 0.15 V at slow_1p14V_m40C). A gate-to-drain
       connection was rejected because it conducts about 0.5 mA per 100 um
       at 0.4 V forward, which no rppd divider can supply.
   * - Band switching
     - None described. The VCO is tuned by the NMOS diodes alone. A switched
       capacitor is discussed only as a discrete alternative
       (Section 2.2.4, Figure 2.9).
     - 2-bit switched cap_cmim bank on static pins b1 and b0, 0.7 pF per
       side for bit 0 and 1.4 pF per side for bit 1. Band word 0 is the
       highest band. Each switch node is biased through rppd from the
       complement of its bit.
     - The bank absorbs the corner spread that the 0.9 V window cannot.
       With the switch node at 0 V a set switch gets the full supply as
       VGS and keeps the branch Q above 50 at slow_1p14V_m40C. With it near
       VDD/2 a clear switch keeps its junctions reverse-biased under full
       swing.
   * - Quadrature generation
     - Two single-stage RC hybrids, with I taken across the capacitor of the
       low-pass arm and Q across the resistor of the high-pass arm
       (Sections 4.2 and 4.3.2, Figure 4.4). R is 254√2 ohm, matched to the
       254 ohm buffer output. Over 900 MHz to 1.2 GHz the gain is -5.5 dB to
       -4 dB, the phase mismatch 0 and the gain mismatch 0.55 dB to 1 dB
       (Table 8).
     - Two-stage RC polyphase hybrid of rppd and cap_cmim. Both stages use
       400 ohm. The first stage has 0.47 pF (pole near 0.85 GHz) and the
       second 0.32 pF (pole near 1.25 GHz). The inputs are driven in
       adjacent pairs, and I leads Q by 90 degrees.
     - The specification asks for 3 degrees and 0.8 dB at both channels,
       untrimmed. A single RC section has equal I and Q amplitude only at
       its corner frequency, and the original already reaches 1 dB of gain
       mismatch. Driving the polyphase inputs in adjacent pairs gives equal
       amplitudes by symmetry, and the staggered poles hold the phase error
       near 1 degree while RC moves by plus or minus 20 percent over the
       corners. The lower pole comes first because the other order loses
       about 0.8 dB more into the mixer load.
   * - Tail and amplitude control
     - Diode-connected tail transistor TN_tail, which raises the source node
       and lowers the pair current (Section 2.2.2). The amplitude is set by
       running at the border of the voltage-limited and current-limited
       regimes (Section 2.2.2). Tail current is not stated, and no amplitude
       control loop is described.
     - Tail mirrored from the 20 uA iref, 3.4 mA in the main leg plus a
       1.0 mA leg switched by the static pin boost, high (4.4 mA) at both
       channels. The tail gates sit behind a 500 kOhm filter that is bypassed
       for about 1 us after en rises. en switches series devices in each leg.
       An amplitude limiter senses both tank nodes and takes current from the
       pair once half the tank amplitude passes 0.272 VDD, set by a resistor
       string, plus the difference of its detectors' and replica's VGS. The
       enable switches take en through 5 kOhm, a soft start.
     - With the Q of 10 inductor the tank Rp grows with the square of
       frequency, and the tail alone gave up to 1.7 V peak differential at
       the top of band 0, which put node X and the pair above 1.65 V. The
       follower headroom at slow_1p14V_m40C allows only about 1.0 V of
       tank, while the output swing needs about 0.85 V. With the limiter in
       place both channels run with boost high. Without the soft start the
       start from rest overshot the settled amplitude by about a fifth. The mirror sets the tail from iref rather
       than from the threshold voltage of a diode-connected device, and the
       filter keeps the reference's flicker off the tail, where the pushing
       turns it into phase noise.
   * - Buffer
     - Common-source buffer between VCO and hybrid, to keep the VCO frequency
       insensitive to the hybrid (Section 4.3.1). Output impedance 254 ohm
       (Section 4.3.2). 39.5 mW (Section 4.5).
     - NMOS source followers, 900 um x 0.13 um, each with a cascoded 4.4 mA
       sink on nbias and an enable switch. Gain near 0.78 into the hybrid.
     - The follower gates sit directly on the tank nodes and need no coupling
       caps, and the low output impedance drives the 400 ohm hybrid and its
       0.5 pF loads within the power limit. The cascode is needed because
       the bare 6490 um sink loaded the follower output until the follower
       cut off on the falling edge.
   * - Inductor
     - On-chip spiral with a wide trace to lower its series resistance
       (Section 2.2.2). Inductance and Q are not stated.
     - Lumped model, two uncoupled 4 nH halves with 2.6 ohm each (Q of 10 at
       1034 MHz), centre tap on vdd. It lies outside the drawn circuit, so
       you must connect it at tank_p and tank_n.
     - The specification places the inductor outside the drawn circuit as a
       lumped model with a Q of 10. Every result assumes this model. A
       different inductance or Q moves the band plan, the amplitude and the
       start-up margin, and was not simulated.
   * - Output
     - 0.62 dBm single-ended at 980 MHz, peak 1.4 dBm single-ended at
       1097 MHz and 4.4 dBm differential (Section 2.3, Table 4). Output swing
       and load are not stated.
     - No output power figure. I and Q must each reach at least 250 mV peak
       differential into the 0.5 pF mixer load.
     - The original aims at high RF power so that the PA needs fewer driver
       stages (Chapter 2). Here the hybrid loads the up-converter directly,
       which is a capacitive load, so the mixer needs voltage swing and not
       power. The swing is the thinnest row, because the tank is limited to
       about 1 V and the followers (gain near 0.78) and the hybrid (up to
       9 dB of loss) come after it.
   * - DC power
     - 8.5 mW for the core and 48 mW for the whole VCO chip with buffer
       (Section 2.3, Table 4).
     - At most 18 mW at typical for the whole IP, followers included.
     - The specification sets 18 mW. Most of it goes to the 9.0 mA of the
       follower sinks, which set the drive into the hybrid.
   * - Phase noise
     - -125 dBc/Hz at 1 MHz from 980 MHz (Section 2.3, Table 4).
     - Stretch goal of -112 dBc/Hz at 1 MHz from 1090 MHz, an estimate from
       .noise and Leeson's equation.
     - ngspice has no periodic noise analysis, so the figure is an estimate
       and gates nothing. The estimate is dominated by the noise of the
       varactor dividers and the vtune source, which reaches the tank as FM
       through the steep tuning gain of the MOS diodes.
