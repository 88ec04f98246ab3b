* PassiveQuadOsc tail bias
.subckt pqo_bias iref en boost tail nbias vdd vss

* Drive nbias through a helper follower
* A plain diode at 20 uA needs several hundred ns to recover from the charge that the
* mirror drains push into nbias at enable, so the reference gate is driven by Xhelper.
Xreference_cascode iref vdd reference_drain vss sg13_lv_nmos w=4u l=0.13u ng=1 $ follower density, holds the reference drain near the sink and tail drains
Xreference reference_drain nbias vss vss sg13_lv_nmos w=20u l=0.5u ng=4 $ 1 uA/um at 20 uA, the unit finger of every mirror on nbias
Xhelper vdd iref nbias vss sg13_lv_nmos w=20u l=0.3u ng=2 $ small gate keeps iref fast, L 0.3 um lowers VGS and the iref voltage
Xhelper_load nbias nbias vss vss sg13_lv_nmos w=150u l=0.5u ng=30 $ 0.1 mA to 0.13 mA through the helper, damps nbias after enable

* Main tail leg, 3.4 mA
Xtail_main_en tail en main_drain vss sg13_lv_nmos w=400u l=0.13u ng=40 $ below 50 mV at tail 0.5 V, slow cold
Xtail_main main_drain nbias vss vss sg13_lv_nmos w=3480u l=0.5u ng=696 $ 3.4 mA, L 0.5 um for output resistance at half the nbias load of L 1 um

* Boost leg, 1.0 mA with boost high
Xtail_boost_en tail en boost_top vss sg13_lv_nmos w=240u l=0.13u ng=24 $ two switches in series share the drop of the main leg switch
Xtail_boost_sel boost_top boost boost_drain vss sg13_lv_nmos w=240u l=0.13u ng=24 $ same as Xtail_boost_en
Xtail_boost boost_drain nbias vss vss sg13_lv_nmos w=1020u l=0.5u ng=204 $ 1.0 mA, same finger as Xtail_main

.ends pqo_bias
