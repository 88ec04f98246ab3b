* test netlist in the form that Magic writes, with the nets that get Newton starting values
.subckt top iref vdd vss
X0 iref vdd xvco_xbias_reference_drain vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X1 xvco_xbias_lim_det xvco_xbias_lim_det vdd vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X2 xbuffer_cascode_src_p vdd vss vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X3 xbuffer_cascode_src_n vdd vss vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X4 xvco_xbias_reference_drain vss vss rppd l=10u w=0.5u b=0
Cw0 iref vss 2e-15
.ends top
