PassiveQuadOsc model: Verilog-A model from an initial tank step
* benches/model.py fills in the fields written between at signs. Sources, loads and the
* initial step are those of benches/model_circuit.sp; the model holds its own inductor.
.control
pre_osdi @OSDI@
.endc
.include @MODEL_CARD@
.param vtune_set=@VTUNE@ band1=@BAND1@ band0=@BAND0@ boost_set=@BOOST@ vdd=@VDD@

* supplies and controls
Vsupply vdd_ext 0 {vdd}
Rsupply vdd_ext vdd 0.5
Vtune vtune_src 0 {vtune_set}
Rtune vtune_src vtune 1k
Vb1 b1_src 0 {band1*vdd}
Rb1 b1_src b1 1k
Vb0 b0_src 0 {band0*vdd}
Rb0 b0_src b0 1k
Vboost boost_src 0 {boost_set*vdd}
Rboost boost_src boost 1k

* model
Nvco tank_p tank_n i_p i_n q_p q_n vtune b1 b0 boost vdd 0 pqo_vco_card

* mixer loads
Cl_ip i_p 0 0.5p
Cl_in i_n 0 0.5p
Cl_qp q_p 0 0.5p
Cl_qn q_n 0 0.5p

* Gear integration: with the trapezoidal rule the steep gate charge of the model pumps
* a false DC current into node X at mid-tuning.
.options method=gear reltol=1e-4
.ic v(tank_p)={vdd+@STEP@} v(tank_n)={vdd-@STEP@}
.save v(tank_p) v(tank_n) v(i_p) v(i_n) v(q_p) v(q_n)
.tran 5p @STOP@
.control
run
write @RAW@
.endc
.end
