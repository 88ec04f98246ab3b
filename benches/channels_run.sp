PassiveQuadOsc channels: whole circuit from rest at one band word, tuning voltage and tail step
* benches/channels.py fills in the fields written between at signs and runs one copy of this deck for each setting.
* Sources, kick and loads are those of benches/startup.sp.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/ip/tank_inductor.spice
.param vtune_set=@VTUNE@ band1=@BAND1@ band0=@BAND0@ boost_set=@BOOST@

* supplies and controls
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

* tank and circuit
Xinductor tank_p tank_n vdd tank_inductor
Xdut tank_p tank_n i_p i_n q_p q_n vtune b1 b0 boost iref en vdd 0 pqo_top

* mixer loads
Cl_ip i_p 0 0.5p
Cl_in i_n 0 0.5p
Cl_qp q_p 0 0.5p
Cl_qn q_n 0 0.5p

* start-up kick, 50 fC in 0.2 ns at enable
Ikick 0 tank_p pwl(0 0 5n 0 5.01n 250u 5.2n 250u 5.21n 0)

* Save what the figures need: the tank and tail (fit, pair), node X and vtune (varactors),
* the bank switch nodes, follower outputs and sink drains, inductor currents (tail current),
* the four outputs, and the drain currents of the pair and the followers (off state).
.save v(tank_p) v(tank_n) v(xdut.xvco.tail) v(vdd) v(vtune) v(b1) v(b0)
.save v(xdut.xvco.xcore.x_p) v(xdut.xvco.xcore.x_n)
.save v(xdut.xvco.xcore.s0_p) v(xdut.xvco.xcore.s0_n) v(xdut.xvco.xcore.s1_p) v(xdut.xvco.xcore.s1_n)
.save v(xdut.out_p) v(xdut.out_n) v(xdut.xbuffer.sink_drain_p) v(xdut.xbuffer.sink_drain_n)
.save i(l.xinductor.l1) i(l.xinductor.l2)
.save v(i_p) v(i_n) v(q_p) v(q_n)
.save @CURRENTS@
.tran 5p @STOP@
.control
run
write @RAW@
.endc
.end
