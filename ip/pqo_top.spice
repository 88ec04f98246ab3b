* Quadrature oscillator top
.subckt pqo_top tank_p tank_n i_p i_n q_p q_n vtune b1 b0 boost iref en vdd vss
Xvco tank_p tank_n vtune b1 b0 boost iref en nbias vdd vss pqo_vco
Xbuffer tank_p tank_n out_p out_n nbias en vdd vss pqo_buffer
Xhybrid out_p out_n i_p i_n q_p q_n vss pqo_hybrid
.ends pqo_top
