PassiveQuadOsc disabled supply current
.include ip/pqo_top.spice
.include ip/tank_inductor.spice

* Feed supplies and controls, en held low
Vsupply vdd_ext 0 {vdd}
Rsupply vdd_ext vdd 0.5
Iref vdd iref 20u
Ven en_src 0 0
Ren en_src en 50
Vtune vtune_src 0 0.6
Rtune vtune_src vtune 1k
Vb1 b1_src 0 0
Rb1 b1_src b1 1k
Vb0 b0_src 0 0
Rb0 b0_src b0 1k
Vboost boost_src 0 {vdd}
Rboost boost_src boost 1k

* Place tank and circuit
Xinductor tank_p tank_n vdd tank_inductor
Xdut tank_p tank_n i_p i_n q_p q_n vtune b1 b0 boost iref en vdd 0 pqo_top

* Load outputs as the mixer does
Cl_ip i_p 0 0.5p
Cl_in i_n 0 0.5p
Cl_qp q_p 0 0.5p
Cl_qn q_n 0 0.5p

.options method=gear reltol=1e-4
.save i(vsupply)
.tran 10p 50n
.control
run
meas tran idle_supply_a avg i(vsupply) from=30n to=50n
let idle_ma = -1e3 * idle_supply_a
echo "idle: supply current averaged over 30 ns to 50 ns with en low"
print idle_ma
.endc
.end
