* PassiveQuadOsc tail bias
.subckt pqo_bias iref en boost tail nbias tank_p tank_n vdd vss

* Drive nbias through a helper follower
* A plain diode at 20 uA needs several hundred ns to recover from the charge that the
* mirror drains push into nbias at enable, so the reference gate is driven by Xhelper.
Xreference_cascode iref vdd reference_drain vss sg13_lv_nmos w=4u l=0.13u ng=1 $ follower density, holds the reference drain near the sink and tail drains
Xreference reference_drain nbias vss vss sg13_lv_nmos w=20u l=0.5u ng=4 $ 1 uA/um at 20 uA, the unit finger of every mirror on nbias
Xhelper vdd iref nbias vss sg13_lv_nmos w=20u l=0.3u ng=2 $ small gate keeps iref fast, L 0.3 um lowers VGS and the iref voltage
Xhelper_load nbias nbias vss vss sg13_lv_nmos w=600u l=0.5u ng=120 $ about 0.5 mA through the helper; pulls nbias back within 5 ns of the enable step
Xreference_filter iref vss cap_cmim w=25.8u l=25.8u $ 1 pF sets the helper loop's crossover near 15 MHz, below the pole of the nbias line, for about 70 deg of margin

* Main tail leg, 3.4 mA
Xtail_main_en tail en main_drain vss sg13_lv_nmos w=400u l=0.13u ng=40 $ below 50 mV at tail 0.5 V, slow cold
Xtail_main main_drain nbias vss vss sg13_lv_nmos w=3480u l=0.5u ng=696 $ 3.4 mA, L 0.5 um for output resistance at half the nbias load of L 1 um

* Boost leg, 1.0 mA with boost high
Xtail_boost_en tail en boost_top vss sg13_lv_nmos w=240u l=0.13u ng=24 $ two switches in series share the drop of the main leg switch
Xtail_boost_sel boost_top boost boost_drain vss sg13_lv_nmos w=240u l=0.13u ng=24 $ same as Xtail_boost_en
Xtail_boost boost_drain nbias vss vss sg13_lv_nmos w=1020u l=0.5u ng=204 $ 1.0 mA, same finger as Xtail_main

* Amplitude limiter
* Each detector conducts on the peaks of its tank side once A/2 passes Voff, the drop across
* Xlim_roff. The detector current, mirrored up 100 times, is fed into the tail node and so
* taken from the pair. This holds every band end near 0.85 V to 1.15 V peak differential,
* where the tail alone gives up to 1.7 V at the top of band 0.
Xlim_cc_p tank_p lim_gate_p cap_cmim w=6u l=6u $ 54 fF, about 10 times the detector gate
Xlim_rb_p lim_bias lim_gate_p vss rppd w=0.5u l=96u $ 50 kOhm, 3 ns with the coupling cap
Xlim_cc_n tank_n lim_gate_n cap_cmim w=6u l=6u
Xlim_rb_n lim_bias lim_gate_n vss rppd w=0.5u l=96u
Xlim_det_p lim_det lim_gate_p lim_src vss sg13_lv_nmos w=4u l=0.13u ng=1 $ twice the replica
Xlim_det_n lim_det lim_gate_n lim_src vss sg13_lv_nmos w=4u l=0.13u ng=1

* Limiter threshold
* The detectors and the replica sit on lim_src, about 0.2 V up, so lim_bias can lie Voff
* below the replica's gate without going below ground. A diode there left the detectors no
* drain voltage under the PMOS mirror at slow_1p14V_m40C. Voff is 10 uA from the nbias
* mirror through rppd, so it does not follow the threshold voltage over temperature.
Xlim_source lim_src vss vss rppd w=0.5u l=15.4u $ 8 kOhm
Xlim_source_cap lim_src vss cap_cmim w=25.8u l=25.8u $ 1 pF takes the detector pulses
Xlim_rtop vdd lim_ref vss rppd w=0.5u l=17u $ about 30 uA
Xlim_replica lim_ref lim_ref lim_src vss sg13_lv_nmos w=2u l=0.13u ng=1
Xlim_roff lim_ref lim_bias vss rppd w=0.5u l=94u $ 49 kOhm, Voff near 0.49 V
Xlim_offset lim_bias nbias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 $ 10 uA, half the reference
Xlim_filter lim_bias vss cap_cmim w=12.9u l=12.9u $ 0.25 pF, 12 ns with Xlim_roff: quiet through the enable step, and the threshold settles
*                                                   with the amplitude instead of trailing it by 50 ns

* Limiter output
Xlim_mirror lim_det lim_det vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xlim_inject tail lim_det vdd vdd sg13_lv_pmos w=100u l=0.13u ng=10 $ 100 times the mirror

.ends pqo_bias
