PassiveQuadOsc loops: amplitude limiter loop gain by tone injection at lim_det
* benches/loops.py fills in the fields written between at signs. The netlist is a copy in which
* the two detector drains are moved off lim_det to lim_sense_p and lim_sense_n, where Vsense_p and
* Vsense_n carry the detector current back into lim_det. Vtone carries the injected tones into
* lim_det. Sources and loads are those of benches/model_circuit.sp: en high from the start and
* the tank nodes held apart by .ic while the operating point is found.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/ip/tank_inductor.spice
.param vtune_set=@VTUNE@ band1=@BAND1@ band0=@BAND0@ boost_set=@BOOST@

* supplies and controls
Vsupply vdd_ext 0 {vdd}
Rsupply vdd_ext vdd 0.5
Iref vdd iref 20u
Ven en_src 0 {vdd}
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

* detector current, from each detector into lim_det
Vsense_p xdut.xvco.xbias.lim_sense_p xdut.xvco.xbias.lim_det 0
Vsense_n xdut.xvco.xbias.lim_sense_n xdut.xvco.xbias.lim_det 0

* injected tones, into lim_det
Vtone tone xdut.xvco.xbias.lim_det 0
@TONES@

.options method=gear reltol=1e-4
.ic v(tank_p)={vdd+@STEP@} v(tank_n)={vdd-@STEP@}
.save v(tank_p) v(tank_n) i(vsense_p) i(vsense_n) i(vtone)
.tran @TSTEP@ @STOP@
.control
run
write @RAW@
.endc
.end
