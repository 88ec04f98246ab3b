* PassiveQuadOsc tank buffer
.subckt pqo_buffer tank_p tank_n out_p out_n nbias en vdd vss

* Followers
Xfollow_p vdd tank_p out_p vss sg13_lv_nmos w=900u l=0.13u ng=100 $ 5 uA/um at 4.4 mA, gain near 0.78 into the hybrid
Xfollow_n vdd tank_n out_n vss sg13_lv_nmos w=900u l=0.13u ng=100 $ same as Xfollow_p

* Sink stacks, 4.4 mA each
* The cascode keeps the 6440 um sink off the output. Without it the sink drain capacitance
* and output conductance load the follower until it cuts off on the falling edge.
Xsink_p_cascode out_p vcasc cascode_src_p vss sg13_lv_nmos w=450u l=0.13u ng=45 $ saturated down to an output of about 0.35 V
Xsink_p_en cascode_src_p en sink_drain_p vss sg13_lv_nmos w=300u l=0.13u ng=30 $ below 20 mV at 4.4 mA, shielded from the output by the cascode
Xsink_p sink_drain_p nbias vss vss sg13_lv_nmos w=6440u l=0.5u ng=1288 $ 4.4 mA at a drain of 0.2 V, saturates at 0.1 V; 10 fingers under 6490 um for the typical power aim
Xsink_n_cascode out_n vcasc cascode_src_n vss sg13_lv_nmos w=450u l=0.13u ng=45 $ same as Xsink_p_cascode
Xsink_n_en cascode_src_n en sink_drain_n vss sg13_lv_nmos w=300u l=0.13u ng=30 $ same as Xsink_p_en
Xsink_n sink_drain_n nbias vss vss sg13_lv_nmos w=6440u l=0.5u ng=1288 $ same as Xsink_p

* Bias the cascode gates
Xcascode_top vdd vcasc vss rppd w=0.5u l=42u $ 21.5 kOhm, about 20 uA
Xcascode_replica vcasc vcasc replica_src vss sg13_lv_nmos w=2u l=0.13u ng=1 $ cascode density at 20 uA
Xcascode_bottom replica_src vss vss rppd w=0.5u l=21u $ 10.8 kOhm, sets the sink drains near 0.2 V
Xcascode_decouple vcasc vss cap_cmim w=44.7u l=44.7u $ 3 pF against the enable step and the 2f ripple

.ends pqo_buffer
