* Quadrature oscillator top
.subckt pqo_top tank_p tank_n i_p i_n q_p q_n vtune b1 b0 boost iref en vdd vss
Xvco tank_p tank_n vtune b1 b0 boost iref en nbias vdd vss pqo_vco
Xbuffer tank_p tank_n out_p out_n nbias en vdd vss pqo_buffer
Xhybrid out_p out_n i_p i_n q_p q_n vss pqo_hybrid

* estimated wire loads
* tank to follower gates (about 30 fF), follower to hybrid (about 30 fF), hybrid to mixer pins (about 20 fF)
Xw_gate_p tank_p vss cap_cmim w=4.4u l=4.4u
Xw_gate_n tank_n vss cap_cmim w=4.4u l=4.4u
Xw_out_p out_p vss cap_cmim w=4.4u l=4.4u
Xw_out_n out_n vss cap_cmim w=4.4u l=4.4u
Xw_i_p i_p vss cap_cmim w=3.6u l=3.6u
Xw_i_n i_n vss cap_cmim w=3.6u l=3.6u
Xw_q_p q_p vss cap_cmim w=3.6u l=3.6u
Xw_q_n q_n vss cap_cmim w=3.6u l=3.6u
.ends pqo_top
