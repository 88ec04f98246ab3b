* hierarchical pqo_top in the form of the schematic netlist, a few of its devices
.subckt pqo_bias iref en boost tail nbias tank_p tank_n vdd vss
Xhelper vdd iref nbias vss sg13_lv_nmos w=20u l=0.3u ng=2
Xhelper_load nbias nbias vss vss sg13_lv_nmos w=600u l=0.5u ng=120
Xtail_main main_drain nbias vss vss sg13_lv_nmos w=3480u l=0.5u ng=696
Xlim_det_p lim_det lim_gate_p lim_src vss sg13_lv_nmos w=4u l=0.13u ng=1
Xlim_det_n lim_det lim_gate_n lim_src vss sg13_lv_nmos w=4u l=0.13u ng=1
Xlim_mirror lim_det lim_det vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends pqo_bias

.subckt pqo_vco tank_p tank_n vtune b1 b0 boost iref en nbias vdd vss
Xbias iref en boost tail nbias tank_p tank_n vdd vss pqo_bias
.ends pqo_vco

.subckt pqo_top tank_p tank_n i_p i_n q_p q_n vtune b1 b0 boost iref en vdd vss
Xvco tank_p tank_n vtune b1 b0 boost iref en nbias vdd vss pqo_vco
.ends pqo_top
