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

* Filter the tail gates
* tail_gate follows nbias through 500 kOhm, which cuts the flicker of the reference and the
* helper by about 30 dB at 1 MHz on the 7 pF of tail gates. Behind the filter the tail would
* stay wrong for microseconds after enable, so Xtail_bypass shorts it while en is low and
* for 0.6 us to 1 us after en rises. Xtail_bypass_late holds a 6 um path for 0.4 us more, so
* that the channel charge of the wide switch flows back to nbias instead of resting on the
* tail gates, where 0.5 mV moves the tail by 1 %.
Xtail_filter nbias tail_gate vss rppd w=0.5u l=960u $ 500 kOhm, 3.5 us with the tail gates
Xtail_bypass nbias bypass tail_gate vss sg13_lv_nmos w=100u l=0.13u ng=20 $ about 100 ohm at slow cold, so the tail gates share the enable kick with nbias
Xtail_bypass_late nbias bypass_late tail_gate vss sg13_lv_nmos w=6u l=0.13u ng=1 $ about 2 kOhm at slow cold drains the wide switch's charge in 15 ns

* Time the bypass
* bypass_delay charges from en through rppd. Xbypass_inv opens the wide switch near 0.45 V
* and Xbypass_late_inv, skewed high, the narrow one near 0.75 V. Xbypass_reset empties the
* delay within nanoseconds of en falling, so every enable is bypassed again.
Xbypass_delay en bypass_delay vss rppd w=0.5u l=960u $ 500 kOhm, the same strip as Xtail_filter
Xbypass_delay_cap bypass_delay vss cap_cmim w=44.7u l=44.7u $ 3 pF, 1.5 us with Xbypass_delay
Xbypass_inv_p bypass bypass_delay vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 $ long devices limit the current while the slow ramp crosses
Xbypass_inv_n bypass bypass_delay vss vss sg13_lv_nmos w=0.5u l=1u ng=1 $ same as Xbypass_inv_p
Xbypass_late_inv_p bypass_late bypass_delay vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 $ strong pull-up puts the threshold near 0.75 V
Xbypass_late_inv_n bypass_late bypass_delay vss vss sg13_lv_nmos w=0.5u l=4u ng=1 $ weak pull-down, same skew
Xen_inv_p en_n en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ minimum inverter for the reset gate
Xen_inv_n en_n en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ same as Xen_inv_p
Xbypass_reset bypass_delay en_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ empties 3 pF in a few ns

* Soft start
* The enable switches of both legs take en through Xsoft_start, so the tail comes on over a
* few ns and the limiter catches the growing tank. Without it the start from rest at the top
* of band word 0 overshot the settled amplitude by about 20 %, and that peak set the device
* voltage. A slower ramp leaves more frequency drift at the channels bench's window.
Xsoft_start en en_tail vss rppd w=0.5u l=9.6u $ 5.0 kOhm: node X peaked at 1.612 V with 3.7 kOhm and 1.600 V with 5.0 kOhm (extracted, fast_1p26V_m40C)

* Main tail leg, 3.4 mA
Xtail_main_en tail en_tail main_drain vss sg13_lv_nmos w=400u l=0.13u ng=40 $ below 50 mV at tail 0.5 V, slow cold
Xtail_main main_drain tail_gate vss vss sg13_lv_nmos w=3480u l=0.5u ng=696 $ 3.4 mA, L 0.5 um for output resistance at half the nbias load of L 1 um

* Boost leg, 1.0 mA with boost high
Xtail_boost_en tail en_tail boost_top vss sg13_lv_nmos w=240u l=0.13u ng=24 $ two switches in series share the drop of the main leg switch
Xtail_boost_sel boost_top boost boost_drain vss sg13_lv_nmos w=240u l=0.13u ng=24 $ same as Xtail_boost_en
Xtail_boost boost_drain tail_gate vss vss sg13_lv_nmos w=1020u l=0.5u ng=204 $ 1.0 mA, same finger as Xtail_main

* Amplitude limiter
* Each detector conducts on the peaks of its tank side once A/2 passes Voff, the drop across
* Xlim_roff. The detector current, mirrored up 100 times, is fed into the tail node and so
* taken from the pair. This holds every band end near 0.8 V to 1.1 V peak differential,
* where the tail alone gives up to 1.7 V at the top of band 0.
Xlim_cc_p tank_p lim_gate_p cap_cmim w=6u l=6u $ 54 fF, about 10 times the detector gate
Xlim_rb_p lim_bias lim_gate_p vss rppd w=0.5u l=96u $ 50 kOhm, 3 ns with the coupling cap
Xlim_cc_n tank_n lim_gate_n cap_cmim w=6u l=6u
Xlim_rb_n lim_bias lim_gate_n vss rppd w=0.5u l=96u
Xlim_det_p lim_det lim_gate_p lim_src vss sg13_lv_nmos w=4u l=0.13u ng=1 $ twice the replica
Xlim_det_n lim_det lim_gate_n lim_src vss sg13_lv_nmos w=4u l=0.13u ng=1

* Limiter threshold
* An rppd string divides the supply into lim_ref and lim_bias, so Voff is 0.272 VDD and does
* not follow the resistor corner. The replica follows lim_ref down one VGS onto lim_src,
* where the detectors sit, so the detectors' threshold cancels against the replica's.
* lim_src also takes the detector current, 6 uA to 9 uA at the 1090 MHz setting and more at
* the top of band word 0, so Xlim_source keeps the follower well above that.
Xlim_rtop vdd lim_ref vss rppd w=0.5u l=87.7u $ 44.7 kOhm, lim_ref at 0.62 VDD, 10 uA through the string
Xlim_roff lim_ref lim_bias vss rppd w=0.5u l=62.75u $ 32.0 kOhm, Voff 0.272 VDD with the wide replica: the 1090 MHz tank stays under 1.10 V at slow_1p14V_m40C
Xlim_rbottom lim_bias vss vss rppd w=0.5u l=80.25u $ 40.9 kOhm, keeps lim_ref at 0.62 VDD
Xlim_replica vdd lim_ref lim_src vss sg13_lv_nmos w=8u l=0.13u ng=1 $ four times the former 2 um: at the lower density its VGS falls faster with temperature, which holds the limited amplitude up when hot
Xlim_source lim_src vss vss rppd w=0.5u l=7.7u $ 4 kOhm, 36 uA through the 8 um follower at slow cold (operating point)
Xlim_source_cap lim_src vss cap_cmim w=25.8u l=25.8u $ 1 pF takes the detector pulses
Xlim_filter lim_bias vss cap_cmim w=17u l=17u $ 0.43 pF, 11 ns with the 26.7 kOhm of the string: quiet through the enable step, and the
*                                               threshold settles with the amplitude instead of trailing it by 50 ns

* Limiter output
* The mirror diode is a stack of four minimum-length devices, so it has 20 times the gate
* area of the former 1 um x 0.13 um diode and about 10 dB less flicker at 1 MHz. A
* single 4 um x 0.52 um diode gave the same noise, but its threshold differs from that of
* Xlim_inject and the ratio fell from about 110 to 37 at slow_1p14V_m40C.
Xlim_mirror_top lim_mirror_a lim_det vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 $ four in series act as 5 um x 0.52 um, ratio 104 to 124 over the corners
Xlim_mirror_upper lim_mirror_b lim_det lim_mirror_a vdd sg13_lv_pmos w=5u l=0.13u ng=1 $ same as Xlim_mirror_top
Xlim_mirror_lower lim_mirror_c lim_det lim_mirror_b vdd sg13_lv_pmos w=5u l=0.13u ng=1 $ same as Xlim_mirror_top
Xlim_mirror lim_det lim_det lim_mirror_c vdd sg13_lv_pmos w=5u l=0.13u ng=1 $ same as Xlim_mirror_top, drain and gate on lim_det
Xlim_inject tail lim_det vdd vdd sg13_lv_pmos w=100u l=0.13u ng=10 $ 100 times the mirror

.ends pqo_bias
