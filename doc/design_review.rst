Design review
=============

The plan was reviewed for faults before design work (R1 to R9), read again
after the first cut (R10 to R13), and read once more after the boost, drawing
and sign changes (R14 to R17). R18 was found when the amplitude limiter was
added to the architecture. R19 to R23 came from reading the extracted
circuit's CI run, and R24 to R27 from a reading of the bias, core and buffer
netlists together with the plan of the synthesizer mode. R28 to R33 came from
reading the CI run of the drawn circuit with the synthesizer mode, and R34 to
R37 from a reading of the margins plan. The table keeps each finding in the project's
own words, its fix and the test or run that covers it. A cover marked "open"
has not been built yet, and its key stands in signoff/pending.

.. list-table::
   :header-rows: 1

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Varactor step below the tuning window with the divider at VDD/2, so
       1090 MHz leaves every band at slow_1p14V_m40C
     - serious
     - Divider tap near 0.78 VDD, about 5 kOhm Thevenin, varactor sized at
       slow and cold
     - tuning_range row at every corner (channels bench); varactor C(V)
       record in doc/notes.rst
   * - R2
     - Linear interpolation sets the channels 25 MHz to 43 MHz off
     - serious
     - At most two secant steps on the measured frequency
     - tests/test_search.py on nonlinear tuning curves; the channels bench
       prints each channel's error. A tanh step 0.15 V wide still misses by
       5.8 MHz to 7.3 MHz: a listed miss in tests/test_search_misses.py and
       signoff/pending
   * - R3
     - Fixed tail overdrives the tank at high bands
     - serious
     - Tail stepped by a static boost pin (R10), 4.4 mA and 3.4 mA, and an
       amplitude limiter in pqo_bias that takes current from the pair above
       about 1 V peak differential
     - device_voltage row (channels bench, every band end at both boost
       levels); closed
   * - R4
     - Band switches cannot turn on at slow and cold
     - serious
     - Switch-node bias from each bit's complement through rppd
     - output_swing row at slow_1p14V_m40C (channels bench); band_bank
       record in doc/notes.rst
   * - R5
     - Follower headroom and sink current at slow_1p14V_m40C
     - serious
     - 4.5 mA sinks, band-stepped tail, enable switch in the headroom
     - channels bench prints the follower output minimum and the least sink
       VDS at each channel
   * - R6
     - Model bench and its fault too slow for CI
     - serious
     - Model runs from .ic with a 40 ns window, model fault on a model row
       held at one corner
     - model bench run time recorded in README.md (7.6 min to 10.7 min a
       corner); tests/faults/varactor_short_gate.patch fails the
       model_tuning_range row, held at typ_1p20V_27C
   * - R7
     - Start-up kick with a spectral null; fit with no amplitude check
     - minor
     - 250 uA, 0.2 ns kick; sine fit raises below a floor
     - tests/test_sinefit.py sub-floor case; iref_with_en record in
       doc/notes.rst
   * - R8
     - Node X drifts for microseconds after start-up
     - minor
     - 5 kOhm divider, fit windows after three time constants; later
       1.7 kOhm (R20)
     - 2 us drift record at typical in doc/notes.rst; channel_settling and
       model_settling rows
   * - R9
     - Follower gain and hybrid loss optimistic
     - minor
     - Budget 0.78 and 9 dB, lower hybrid pole first
     - output_swing row at every corner (channels bench)
   * - R10
     - The tail stepped by b1 gives 978 MHz the low current where a corner
       moves that channel into band word 1
     - serious
     - A static pin, boost, selects 4.4 mA for 978 MHz and 3.4 mA for
       1090 MHz; the channels bench drives it by channel
     - output_swing row at slow_1p14V_m40C with the band word that the
       search picks; the channels bench prints each channel's band and boost
   * - R11
     - Only the leaves drawn: unequal I and Q wiring or a crossed wire
       between blocks passes every check
     - serious
     - Draw pqo_top as one cell holding the leaves, outputs in equal
       lengths, with DRC and LVS, and simulate its extracted netlist
     - signoff/pqo_top.toml (DRC, LVS, planted crossed-phase fault caught by
       LVS); every bench of signoff/pqo.toml runs the extracted netlist;
       closed
   * - R12
     - With no stated order, an error taken from the absolute phase
       difference passes reversed quadrature, which selects the wrong
       sideband
     - serious
     - I leads Q by 90 degrees (README, ports); both quadrature benches take
       the magnitude of wrap(phase I - phase Q - 90 degrees)
     - tests/test_quadrature.py (Q leading reads 180 degrees, errors across
       the wrap); quadrature_error and quadrature_error_mismatch rows
   * - R13
     - Device voltages judged at band word 3 only, where the tank is
       smallest
     - minor
     - The channels bench prints peak VGS, VGD and VDS of the pair,
       varactors, band switches and followers over every run
     - device_voltage row at 1.65 V (channels bench); closed
   * - R14
     - A 4.4 mA tail overdrives the 978 MHz tank at slow_1p14V_m40C and the
       follower output falls below what the sink needs
     - serious
     - Print the least sink VDS at each channel. The amplitude limiter now
       holds the tank near 1 V at the channels at every corner, so the boost
       levels only set how much current the limiter has to take away
     - output_swing row and the printed ch978_sink_vds_min_v at
       slow_1p14V_m40C (channels bench); closed
   * - R15
     - Band ends run at one boost level cannot tell which boost a band
       needs, and miss half the stress cases
     - minor
     - Every band end runs at both boost levels; each channel takes its
       margin and interpolation from the ends at its own boost
     - channels bench (16 band-end runs); device_voltage row; closed
   * - R16
     - The phase-noise estimate used the planned tuning gain, half the
       measured one
     - minor
     - Tuning gain at 1090 MHz from the channels runs; the vtune source
       included in the .noise run
     - pn_es_dbc_hz and its terms, printed by the channels bench
   * - R17
     - Node X passes 1.5 V at fast_1p26V_m40C with a 1.2 V tank
     - minor
     - The device-voltage row includes node X against vss, held at 1.65 V;
       the amplitude limiter keeps the tank near 1 V
     - device_voltage row (var_vgb_max_v is its largest term); closed
   * - R18
     - The amplitude limiter adds a feedback loop around the tail, and nothing
       shows its phase margin
     - minor
     - A loops bench gives the phase margin of the limiter loop (envelope
       domain, by tone injection at its mirror node) and of the helper
       follower loop (AC loop gain at nbias)
     - loop_stability row at every corner (loops bench); closed
   * - R19
     - The phase-noise estimate's tail term leaves out the limiter, whose
       injection device mirrors its diode and detectors by about 100
     - minor
     - The estimate takes the noise current that the mirror legs and the
       limiter put into the tail node from .noise with the detectors held at
       their mean oscillating current, near twice the carrier, and near the
       offset through the measured pushing; every term is printed
     - pn_es_dbc_hz and its terms at every corner (channels bench);
       tests/test_leeson.py noise factor with a limiter term; closed
   * - R20
     - Channel frequencies read before node X settles, up to 0.52 MHz of
       drift left
     - minor
     - Node X dividers cut to 1.7 kOhm (time constant near 20 ns) and the
       limiter threshold filter to 0.25 pF; each run estimates the drift
       still to go from two whole windows
     - channel_settling and model_settling rows, at most 100 kHz, at every
       corner; closed
   * - R21
     - The extracted circuit's operating point needs gmin stepping, once the
       transient fallback
     - minor
     - Newton starting values (.nodeset) for iref, lim_det and the two
       output cascode sources in the reduced netlist, released before the
       answer is taken
     - quadrature_mc runs with no stepping or fallback note; mismatch row;
       closed
   * - R22
     - CI has no room for the loops and band-select benches
     - serious
     - Shorter channels runs after the settling mend, a short model margin
       bench for the model fault, direct operating points in the mismatch
       samples
     - CI's CPU-minutes and the README's table of each bench and corner;
       24.6 minutes and 137.2 CPU-minutes with the loops and bandsel benches
       (CI run of commit f4f35b7); closed
   * - R23
     - The band word that serves a channel moves with the corner, so a fixed
       table fails on part of the process spread
     - serious
     - Synthesizer mode with a divider and a band-select search in logic
     - band_select_typical and band_select (bandsel bench: extracted
       pqo_top, the divider's transistors and the RTL through d_cosim, both
       channels), met at all four CI corners; divider rows (divider bench);
       closed
   * - R24
     - A loop-gain reader that senses the diode leg reads T (1 + jwC/gm_d),
       about 45 degrees and 3 dB high at 50 MHz
     - minor
     - T = -i_d / (i_t + i_d) from the injected and the detector currents
     - tests/test_loopgain.py (two-pole loop with a pole at the injection
       node); loop_stability row; closed
   * - R25
     - The helper follower loop has about 20 degrees of margin by hand
     - serious
     - 1 pF of cap_cmim from iref to vss (Xreference_filter) makes iref the
       dominant pole, crossover 11 MHz to 19 MHz
     - loop_stability row (helper loop term); startup rows; closed
   * - R26
     - A window with no div_clk edges hands over a stale count
     - serious
     - Bounded wait for the enable's return, a window with no return counts
       zero, rst_n clears the div_clk side asynchronously
     - logic_bench cases of a dead oscillator, div_clk stopping after the
       first word and inside the second window, and reset during a search
       with div_clk stopped; logic_reset with div_clk stopped low, stopped
       high and running; closed
   * - R27
     - A 12-bit target cannot hold the longer windows
     - minor
     - Target, counter and distances 16 bits wide; a counter at its top
       marks only that word as far
     - logic_bench at every window setting at 10 MHz and 40 MHz, and a
       counter driven to its top from a 4 MHz reference; closed
   * - R28
     - 1090 MHz ran with boost low, chosen before the limiter existed, which
       cost about 30 mV of swing (263.6 mV at fast_1p26V_m40C, 253.9 mV at
       the fast_1p14V_85C crossing)
     - serious
     - Boost high at both channels. Boost low at 1090 MHz was tried as a
       low-power setting and dropped (R37)
     - output_swing at every corner (channels bench) and the crossings
       record in doc/notes.rst; closed
   * - R29
     - The limiter threshold was 10 uA across rppd, so the limited amplitude
       followed the resistor corner and was least where the supply is
       highest
     - serious
     - An rppd string across the supply sets the detector bias 0.272 VDD
       below the replica's gate, and the replica follows onto the detectors'
       sources (0.325 VDD with the first 2 um replica, before the soft start;
       doc/notes.rst)
     - band0_top_boost1_tank_mv and band0_top_boost0_tank_mv printed by the
       channels bench at every corner; output_swing; device_voltage; closed
   * - R30
     - Tail and limiter flicker through the pushing put the phase-noise
       estimate at -112.18 dBc/Hz, on the stretch row
     - serious
     - 500 kOhm filter on the tail gates with a timed bypass, and a limiter
       mirror diode of four devices in series
     - pn_legs_push_dbc_hz, pn_limiter_push_dbc_hz and phase_noise (stretch)
       at every corner; loop_stability; the -115 dBc/Hz aim is still missed
       at slow_1p14V_85C and fast_1p26V_m40C (doc/notes.rst)
   * - R31
     - The gate against the substrate was held pending with no rule of the
       kit behind it
     - minor
     - The device-voltage figure takes the gate against the bulk only while
       the device is off (not inverted and below 100 nA a square), following
       the process specification's VGS rule
     - device_voltage (pair_vgb_off_max_v, follower_vgb_off_max_v);
       tests/test_oxide.py; closed
   * - R32
     - Folded rppd resistors were drawn about 2 percent over the schematic
     - minor
     - Column lengths that make up for the extra heads, within the LVS
       length rule
     - layout/resistor_values.py (make resistors, run by make test) on the
       extracted netlist, every rppd within 0.5 percent; closed
   * - R33
     - The divider is unsafe when disabled, unshown at start-up and silent at
       rest only in simulation
     - serious
     - Planned for the drawn divider
     - open (pqo_divider, pqo_divider_disabled_gate_to_bulk in
       signoff/pending)
   * - R34
     - A series filter on the tail gates holds the tail wrong for
       microseconds after enable
     - serious
     - The filter is bypassed by a wide switch and then a narrow one, timed
       by rppd and cap_cmim from en and reset when en falls
     - tail_settling row (bias_enable bench, pqo_bias schematic with the
       tank held at vdd, no swing, every corner); startup and power rows.
       With the oscillator running, a run outside CI moved the tail at most
       0.42 %; no row holds it
   * - R35
     - Lengthening the whole limiter mirror lets the tank pass 1.65 V at
       enable
     - serious
     - Only the diode side is changed, to four minimum-length devices in
       series, so the injection gate stays near 0.2 pF
     - device_voltage over whole runs from rest (channels bench);
       loop_stability; closed
   * - R36
     - A 50 kOhm filter cannot reach the phase-noise aim and adds its own
       noise
     - minor
     - 500 kOhm, with the filter's own noise counted in the legs' term
     - pn_legs_push_dbc_hz at every corner; closed
   * - R37
     - The low-power setting is a mode that no row holds
     - serious
     - The channels bench searched and estimated it. It held 250 mV at the
       four CI corners (256.8 mV at least) but gave 240.2 mV and 246.3 mV at
       the crossings fast_1p14V_85C and typ_1p14V_85C, and a higher
       threshold would break the follower headroom at slow_1p14V_m40C, so
       the setting, the logic's low_power input and its row were dropped
     - the crossings record in doc/notes.rst; closed
