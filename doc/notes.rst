Design notes
============

Each design failure met so far is kept here with its cause and fix. Figures
name the run that made them. Runs marked "direct" were plain ngspice runs of a
bench with the corner's model libraries, outside signoff.

Varactor span larger than planned
---------------------------------

With 720 um x 0.5 um varactors and an ideal tail (direct, whole core with
stand-in followers, 200 ns transients at both tuning ends of each band word),
every band spans 100 MHz to 220 MHz at typical, about twice the plan. The
kit's MOS diode has a 3.8:1 small-signal ratio at 0.5 um, and the 10 pF
coupling caps lose less of it than was budgeted. The size was kept, because
the wide span gives 64 MHz of margin at 978 MHz (band word 2) and 83 MHz at
1090 MHz (band word 0) at typical. The cost is a tank of 1.5 V peak
differential at the top of band 0, far from either channel. That stress case
is still open.

Enable transient of the bias mirror
-----------------------------------

The first bias cell mirrored 20 uA straight onto about 12 mm of mirror width.
When en rose, the supply drew 38 mA and the tank reached 2.1 V peak
differential, recovering over more than 150 ns (direct, startup bench at
typical). The nbias line of about 60 pF was disturbed by the sources of the
mirror legs and could recover only through the 20 uA diode. The bias cell was
reworked during the same run. The start-up figure that signoff now reports
(5 ns at typical) must be checked against the envelope before it is trusted.

Hybrid input tying
------------------

Driving the first hybrid stage in alternate pairs (in_p on phases 0 and 2)
cancels the differential I output. Adjacent pairs are used, which gives equal
I and Q amplitude by symmetry.

Hybrid on its own
-----------------

From a 60 ohm differential drive with 0.5 pF on each output (direct,
benches/hybrid_ac.sp at each corner), the hybrid loses 7.4 dB at 978 MHz and
7.7 dB at 1090 MHz, measured from its input pins. Its quadrature error is
0.995 degree at typical, the worst corner, and its imbalance is below
0.001 dB. Over 30 fixed seeds at each corner, the quadrature error sigma is at
most 0.152 degree and the worst sample 1.31 degree.

ngspice's "ac lin 2 978e6 1090e6" returned only the 978 MHz point, so the
hybrid bench runs one single-point AC analysis per channel.

Runs not made yet
-----------------

The 2 us drift run at typical and the start-up run with iref stepping
together with en have not been made yet.
