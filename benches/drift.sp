PassiveQuadOsc frequency drift over 2 us
.include ip/pqo_vco.spice
.include ip/pqo_top.spice
.include ip/tank_inductor.spice
* The 1090 MHz setting that the channels bench found at typ_1p20V_27C, where the
* tuning gain is near its steepest, so a shift of node X moves the frequency most
.param vtune_set=0.5592 band1=0 band0=0 boost_set=0

* Feed supplies and controls
Vsupply vdd_ext 0 {vdd}
Rsupply vdd_ext vdd 0.5
Iref vdd iref 20u
Ven en_src 0 pwl(0 0 5n 0 5.2n {vdd})
Ren en_src en 50
Vtune vtune_src 0 {vtune_set}
Rtune vtune_src vtune 1k
Vb1 b1_src 0 {band1*vdd}
Rb1 b1_src b1 1k
Vb0 b0_src 0 {band0*vdd}
Rb0 b0_src b0 1k
Vboost boost_src 0 {boost_set*vdd}
Rboost boost_src boost 1k

* Place tank and circuit
Xinductor tank_p tank_n vdd tank_inductor
Xdut tank_p tank_n i_p i_n q_p q_n vtune b1 b0 boost iref en vdd 0 pqo_top

* Load outputs as the mixer does
Cl_ip i_p 0 0.5p
Cl_in i_n 0 0.5p
Cl_qp q_p 0 0.5p
Cl_qn q_n 0 0.5p

* Kick tank_p with 50 fC in 0.2 ns at enable
Ikick 0 tank_p pwl(0 0 5n 0 5.01n 250u 5.2n 250u 5.21n 0)

.options method=gear reltol=1e-4
.save v(tank_p) v(tank_n) v(vdd) v(xdut.xvco.xcore.x_p) v(xdut.xvco.xcore.x_n)
.tran 5p 2u
.control
run
write drift.raw
.endc
.end
