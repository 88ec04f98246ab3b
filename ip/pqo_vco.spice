* Oscillator with bias
.subckt pqo_vco tank_p tank_n vtune b1 b0 boost iref en nbias vdd vss
Xcore tank_p tank_n tail vtune b1 b0 vdd vss pqo_core
Xbias iref en boost tail nbias tank_p tank_n vdd vss pqo_bias
.ends pqo_vco
