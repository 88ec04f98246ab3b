* PassiveQuadOsc tank buffer
.subckt pqo_buffer tank_p tank_n out_p out_n nbias en vdd vss

* followers
Xfollow_p vdd tank_p out_p vss sg13_lv_nmos w=900u l=0.13u ng=100
Xfollow_n vdd tank_n out_n vss sg13_lv_nmos w=900u l=0.13u ng=100

* sinks, 4.5 mA each
Xsink_p_en out_p en sink_drain_p vss sg13_lv_nmos w=300u l=0.13u ng=32
Xsink_p sink_drain_p nbias vss vss sg13_lv_nmos w=3915u l=0.5u ng=783
Xsink_n_en out_n en sink_drain_n vss sg13_lv_nmos w=300u l=0.13u ng=32
Xsink_n sink_drain_n nbias vss vss sg13_lv_nmos w=3915u l=0.5u ng=783

.ends pqo_buffer
