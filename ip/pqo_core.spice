* Oscillator core
.subckt pqo_core tank_p tank_n tail vtune b1 b0 vdd vss

* cross-coupled pair
* 60 um: about 18 mS each at half the 4.4 mA tail, 3/Rp with margin; minimum L for low capacitance
Xpair_p tank_p tank_n tail vss sg13_lv_nmos w=60u l=0.13u ng=12
Xpair_n tank_n tank_p tail vss sg13_lv_nmos w=60u l=0.13u ng=12

* coupling caps to varactor gates
* 10 pF, about 3x the varactor in inversion, so the span is not lost in the series cap
Xcc_p1 tank_p x_p cap_cmim w=57.7u l=57.7u
Xcc_p2 tank_p x_p cap_cmim w=57.7u l=57.7u
Xcc_n1 tank_n x_n cap_cmim w=57.7u l=57.7u
Xcc_n2 tank_n x_n cap_cmim w=57.7u l=57.7u

* MOS-diode varactors
* 720 um x 0.5 um from the large-signal span at slow and cold; source and drain on vtune
Xvar_p vtune x_p vtune vss sg13_lv_nmos w=720u l=0.5u ng=72
Xvar_n vtune x_n vtune vss sg13_lv_nmos w=720u l=0.5u ng=72

* varactor gate dividers
* tap near 0.78 VDD, one threshold above mid-window, heads counted
* 1.7 kOhm Thevenin settles node X with a time constant near 20 ns and keeps its noise low,
* for 0.25 mA through both dividers
Xdt_p vdd x_p vss rppd w=1u l=8u
Xdb_p x_p vss vss rppd w=1u l=29.1u
Xdt_n vdd x_n vss rppd w=1u l=8u
Xdb_n x_n vss vss rppd w=1u l=29.1u

* fixed tank capacitance
* differential, sets the top of band 0 near 1170 MHz with device and wiring capacitance
* Split in two halves with opposite plates, so each tank node carries one bottom plate.
Xcfix_a tank_p tank_n cap_cmim w=19.8u l=19.8u
Xcfix_b tank_n tank_p cap_cmim w=19.8u l=19.8u

* band bank, bit 0
* 0.7 pF per side; 90 um switch keeps Ron near 4 ohm at slow and cold, branch Q above 50
Xc0_p tank_p s0_p cap_cmim w=21.6u l=21.6u
Xc0_n tank_n s0_n cap_cmim w=21.6u l=21.6u
Xsw0 s0_p b0 s0_n vss sg13_lv_nmos w=90u l=0.13u ng=18
Xrs0_p s0_p m0 vss rppd w=0.5u l=40u
Xrs0_n s0_n m0 vss rppd w=0.5u l=40u
Xra0 c0 m0 vss rppd w=0.5u l=80u
Xrb0 m0 vss vss rppd w=0.5u l=80u
Xinv0_p c0 b0 vdd vdd sg13_lv_pmos w=1u l=0.13u
Xinv0_n c0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u

* band bank, bit 1
* 1.4 pF per side and twice the switch width for the same branch Q
Xc1_p tank_p s1_p cap_cmim w=30.6u l=30.6u
Xc1_n tank_n s1_n cap_cmim w=30.6u l=30.6u
Xsw1 s1_p b1 s1_n vss sg13_lv_nmos w=180u l=0.13u ng=36
Xrs1_p s1_p m1 vss rppd w=0.5u l=40u
Xrs1_n s1_n m1 vss rppd w=0.5u l=40u
Xra1 c1 m1 vss rppd w=0.5u l=80u
Xrb1 m1 vss vss rppd w=0.5u l=80u
Xinv1_p c1 b1 vdd vdd sg13_lv_pmos w=1u l=0.13u
Xinv1_n c1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u

.ends pqo_core
