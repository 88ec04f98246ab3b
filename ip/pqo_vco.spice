* Oscillator with bias
.subckt pqo_vco tank_p tank_n vtune b1 b0 boost iref en nbias vdd vss
Xcore tank_p tank_n tail vtune b1 b0 vdd vss pqo_core
Xbias iref en boost tail nbias vdd vss pqo_bias

* estimated wire loads
* tank rails across the pair, bank and varactors (about 40 fF each), tail strap (about 20 fF)
Xw_tank_p tank_p vss cap_cmim w=5.1u l=5.1u
Xw_tank_n tank_n vss cap_cmim w=5.1u l=5.1u
Xw_tail tail vss cap_cmim w=3.6u l=3.6u
.ends pqo_vco
