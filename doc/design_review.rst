Design review
=============

The plan was reviewed for faults before design work. The table keeps each
finding, its fix and the test or run that covers it. A cover marked "open"
has not been built yet.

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
     - tuning_range row at every corner (open); band-end runs in doc/notes.rst
   * - R2
     - Linear interpolation sets the channels 25 MHz to 43 MHz off
     - serious
     - At most two secant steps on the measured frequency
     - tests/test_search.py on nonlinear tuning curves (the brief's 0.15 V
       tanh curve still misses by up to 6 MHz and is not in the tests); channels bench (open)
   * - R3
     - Fixed tail overdrives the tank at high bands
     - serious
     - Tail stepped by b1, 4.4 mA and 3.4 mA
     - startup bench prints peak device voltages; band 0 top at fast (open)
   * - R4
     - Band switches cannot turn on at slow and cold
     - serious
     - Switch-node bias from each bit's complement through rppd
     - output_swing row at slow_1p14V_m40C (open)
   * - R5
     - Follower headroom and sink current at slow_1p14V_m40C
     - serious
     - 4.5 mA sinks, band-stepped tail, enable switch in the headroom
     - startup bench prints the follower output minimum; channels bench (open)
   * - R6
     - Model bench and its fault too slow for CI
     - serious
     - Model runs from .ic, model fault as a command fault at one corner
     - open, with the model
   * - R7
     - Start-up kick with a spectral null; fit with no amplitude check
     - minor
     - 250 uA, 0.2 ns kick; sine fit raises below a floor
     - tests/test_sinefit.py sub-floor case; iref stepping run (open)
   * - R8
     - Node X drifts for microseconds after start-up
     - minor
     - 5 kOhm divider, fit windows after three time constants
     - 2 us drift run at typical (open)
   * - R9
     - Follower gain and hybrid loss optimistic
     - minor
     - Budget 0.78 and 9 dB, lower hybrid pole first
     - output_swing row at every corner (open)
