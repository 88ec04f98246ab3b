* test netlist in the form that Magic writes, three fingers of one device
.subckt cell d g s vss
X0 d g s vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X1 s g d vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X2 d g s vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=1u l=0.13u pre_layout=0
X3 d vss vss rppd l=10u w=0.5u b=0
Cw0 d g 5e-16
Cw1 d s 2e-15
Cw2 net_1_2 g 3e-16
Cw3 g vss 4e-16
.ends cell
