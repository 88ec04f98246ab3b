* PassiveQuadOsc bias
.subckt pqo_bias iref en b1 tail nbias vdd vss

* reference with gate helper
Xreference_cascode iref vdd reference_drain vss sg13_lv_nmos w=4u l=0.13u ng=1
Xreference reference_drain nbias vss vss sg13_lv_nmos w=20u l=0.5u ng=4
Xhelper vdd iref nbias vss sg13_lv_nmos w=20u l=0.3u ng=2
Xhelper_load nbias nbias vss vss sg13_lv_nmos w=100u l=0.5u ng=20

* main tail leg, 3.4 mA
Xtail_main_en tail en main_drain vss sg13_lv_nmos w=400u l=0.13u ng=40
Xtail_main main_drain nbias vss vss sg13_lv_nmos w=2955u l=0.5u ng=591

* band leg, 1.0 mA with b1 high
Xtail_band_en tail en band_top vss sg13_lv_nmos w=240u l=0.13u ng=24
Xtail_band_sel band_top b1 band_drain vss sg13_lv_nmos w=240u l=0.13u ng=24
Xtail_band band_drain nbias vss vss sg13_lv_nmos w=870u l=0.5u ng=174

.ends pqo_bias
