* flat pqo_top in the form of build/merged/pqo_top.spice, a few of its devices
.subckt pqo_top tank_p tank_n i_p i_n q_p q_n vtune b1 b0 boost iref en vdd vss
Xm5 xvco_xbias_main_drain nbias vss vss sg13_lv_nmos w=3480.0000u l=0.5u ng=696 pre_layout=0
Xm6 nbias nbias vss vss sg13_lv_nmos w=600.0000u l=0.5u ng=120 pre_layout=0
Xm17 vdd iref nbias vss sg13_lv_nmos w=20.0000u l=0.3u ng=2 pre_layout=0
Xm19 xvco_tail xvco_xbias_lim_det vdd vdd sg13_lv_pmos w=100.0000u l=0.13u ng=10
Xm20 xvco_xbias_lim_det xvco_xbias_lim_gate_p xvco_xbias_lim_src vss sg13_lv_nmos w=4.0000u l=0.13u ng=1
Xm22 xvco_xbias_lim_det xvco_xbias_lim_det vdd vdd sg13_lv_pmos w=1.0000u l=0.13u ng=1
Xm34 xvco_xbias_lim_det xvco_xbias_lim_gate_n xvco_xbias_lim_src vss sg13_lv_nmos w=4.0000u l=0.13u ng=1
X1569 vdd xvco_xcore_x_p vss rppd l=8u w=1u b=0
Cw101 nbias vss 2.07058e-12
.ends pqo_top
