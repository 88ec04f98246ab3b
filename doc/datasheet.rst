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
        |   1.0 mA boost leg, amplitude limiter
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
     - Tail step, static. High gives 4.4 mA (use it for 978 MHz), low
       gives 3.4 mA (use it for 1090 MHz).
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

Apply vdd and iref, set b1, b0, boost and vtune, then raise en. The
oscillator starts from its own noise or from the step on en and reaches
90 percent of its final amplitude within 14 ns at every corner. With en low
the IP draws at most 0.633 mA from vdd (extracted, ``signoff run
signoff/pqo_top.toml``, typical, slow and fast corners, 2026-12-23).

Setting a channel
~~~~~~~~~~~~~~~~~

Four band words split the tuning range. Each word covers 130 MHz to 220 MHz
over the vtune window, and neighbouring words overlap, so each channel lies
inside at least one word at every corner with at least 60 MHz to spare. Set
boost high for 978 MHz and low for 1090 MHz, because the tank's loss rises
with frequency and the 978 MHz setting needs the larger tail current at the
slow corners. Choose the band word by corner, then close the loop on vtune.

.. list-table:: Channel settings found on the extracted circuit (channels bench, ``signoff run signoff/pqo.toml``, 2026-12-23)
   :header-rows: 1

   * - Corner
     - 978 MHz: band, boost, vtune
     - 1090 MHz: band, boost, vtune
   * - typ_1p20V_27C
     - 2, high, 0.5709 V
     - 0, low, 0.5545 V
   * - slow_1p14V_m40C
     - 2, high, 0.5824 V
     - 0, low, 0.5150 V
   * - slow_1p14V_85C
     - 2, high, 0.6326 V
     - 0, low, 0.5669 V
   * - fast_1p26V_m40C
     - 3, high, 0.6867 V
     - 1, low, 0.7056 V

A PLL that drives vtune can start from these settings. If the loop reaches
either end of the window, step the band word (word 0 is the highest band)
and let it settle again. The tuning curves of every word at every corner are
in the plots below.

Results
-------

Each figure says where it comes from: the extracted netlist of the drawn
circuit, or the Verilog-A model. Extracted figures come from one whole
``signoff run signoff/pqo.toml`` on 2026-12-23, in which every bench simulated
the extracted netlist of pqo_top. Model figures come from the model bench
(``signoff sim signoff/pqo.toml model --corner CORNER``, 2026-12-23, one corner
at a time).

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
   * - Tank amplitude from rest (peak differential)
     - at least 200 mV
     - 922 mV
     - 988 mV
     - 933 mV
     - 897 mV
     - extracted
   * - Start-up to 90 percent of final amplitude
     - at most 100 ns
     - 12.4 ns
     - 11.6 ns
     - 13.8 ns
     - 6.3 ns
     - extracted
   * - Tuning margin of both channels inside a band word
     - at least 0 MHz
     - 68.3 MHz
     - 61.6 MHz
     - 60.1 MHz
     - 72.0 MHz
     - extracted
   * - Quadrature error, worse channel
     - at most 3 deg
     - 1.001 deg
     - 0.670 deg
     - 0.813 deg
     - 0.623 deg
     - extracted
   * - I swing at 978 / 1090 MHz, peak differential into 0.5 pF
     - at least 250 mV
     - 303.5 / 278.8 mV
     - 323.9 / 302.7 mV
     - 309.6 / 288.3 mV
     - 297.7 / 271.0 mV
     - extracted
   * - Supply power, enabled
     - at most 18 mW at typical
     - 16.49 mW
     - 15.47 mW
     - 15.66 mW
     - 17.37 mW
     - extracted
   * - Peak device voltage (node X against vss)
     - at most 1.65 V
     - 1.562 V
     - 1.552 V
     - 1.530 V
     - 1.595 V
     - extracted
   * - Phase-noise estimate at 1 MHz from 1090 MHz
     - -112 dBc/Hz (goal)
     - -113.96 dBc/Hz
     - -115.68 dBc/Hz
     - -114.05 dBc/Hz
     - -114.38 dBc/Hz
     - estimate, extracted
   * - Model against the circuit, worst frequency error over 12 points
     - at most 1 percent
     - MODEL_TYP
     - MODEL_SLOW_COLD
     - MODEL_SLOW_HOT
     - MODEL_FAST
     - model and extracted
   * - Model tuning margin
     - at least 0 MHz at typical
     - MARGIN_TYP
     - MARGIN_SLOW_COLD
     - MARGIN_SLOW_HOT
     - MARGIN_FAST
     - model

The I/Q amplitude imbalance is at most 0.006 dB at every corner (limit
0.8 dB), and the Q swing is within that of the I swing. Over 30 fixed
mismatch samples at each corner the worst quadrature error is 1.288 deg, at
typ_1p20V_27C (limit 3 deg). The specification states the power limit at the
typical corner only. At the seven crossings of the supply, temperature and
process ranges that CI does not run (``make crossings``, 2026-12-23), every
figure above still meets its limit. The thinnest are the swing at
fast_1p14V_85C (261.7 mV) and the device voltage at typ_1p26V_m40C
(1.616 V).

Phase noise
~~~~~~~~~~~

ngspice has no periodic noise analysis, so the phase noise is an estimate.
It combines Leeson's equation, with the tank Q and power of the channels run
and a noise factor from the tail current, with the FM noise of the varactor
dividers and the vtune source (1 kOhm) from one .noise run, through the tuning
gain at the 1090 MHz setting. The estimate is -113.96 dBc/Hz at 1 MHz from
1090 MHz at typical. The FM part dominates, so a quieter vtune source than
1 kOhm of thermal noise lowers it.

Device voltages
~~~~~~~~~~~~~~~

Every sg13_lv device is held to 1.65 V on VGS, VGD and VDS, the limit that
the kit's process specification gives for its low-voltage MOS (section on the
low-voltage NMOS and PMOS). Over every channels run the largest is 1.595 V,
node X (the varactor gate) against vss at fast_1p26V_m40C.

One voltage is outside that limit by construction. The gates of the pair and
of the followers sit on the tank nodes, and the tank's centre tap is on vdd,
so their gate-to-bulk voltage reaches vdd plus half the tank amplitude, up to
1.95 V at fast_1p26V_m40C. The gate oxide sees this against the substrate
for the whole time that the IP is enabled. Treat it as a reliability limit:
do not raise vdd above 1.26 V, and if your product needs a lifetime figure,
qualify the gate oxide at 1.95 V on the kit's data, because this IP has not
been checked against a gate-to-bulk lifetime rule.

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
initial tank step and fits both over 120 ns to 160 ns. At mid-tuning node X is
still recovering there, and the model moves by up to about 1 MHz more by
400 ns, which is included in neither figure.

Curves
------

The curves come from ``make curves``, which runs the model bench's block runs
at each corner and then the model over the whole tuning window (model), and
the start-up bench on the extracted circuit at typical.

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

CHANGES_SECTION
