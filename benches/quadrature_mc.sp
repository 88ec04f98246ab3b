PassiveQuadOsc quadrature under mismatch
.include ip/pqo_vco.spice
.include ip/pqo_top.spice
.param vtune_set=0.6 band1=1 band0=0

* supplies and controls
* Band word, vtune and boost do not move the result, because the tank is driven.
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
Vboost boost_src 0 {vdd}
Rboost boost_src boost 1k

* tank drive
* The tank is driven from 1 ohm at the vdd node in place of the inductor,
* so the pair's negative conductance cannot set the drive level.
Vdrive_p drive_p vdd dc 0 ac 0.5
Vdrive_n drive_n vdd dc 0 ac 0.5 180
Rdrive_p drive_p tank_p 1
Rdrive_n drive_n tank_n 1

* circuit
Xdut tank_p tank_n i_p i_n q_p q_n vtune b1 b0 boost iref en vdd 0 pqo_top

* mixer loads
Cl_ip i_p 0 0.5p
Cl_in i_n 0 0.5p
Cl_qp q_p 0 0.5p
Cl_qn q_n 0 0.5p

.control
set numdgt=10

* UAT channel, boost high
* ph() of I/(jQ) is phase I - phase Q - 90 degrees already wrapped to +-180,
* so an output in which Q leads reads near 180 degrees.
echo "quadrature_mc: AC at 978 MHz"
ac lin 1 978e6 978e6
set first_plot = $curplot
let ratio = (v(i_p)-v(i_n))/(v(q_p)-v(q_n))
let quad_error_978_deg = abs(180/pi*ph(ratio/j(1)))
let imbalance_978_db = abs(db(ratio))
print quad_error_978_deg
print imbalance_978_db

* 1090ES channel, boost low
echo "quadrature_mc: AC at 1090 MHz"
alter Vboost dc=0
ac lin 1 1090e6 1090e6
let ratio = (v(i_p)-v(i_n))/(v(q_p)-v(q_n))
let quad_error_1090_deg = abs(180/pi*ph(ratio/j(1)))
let imbalance_1090_db = abs(db(ratio))
print quad_error_1090_deg
print imbalance_1090_db

* Report the worse channel
let quad_error_deg = 0.5*({$first_plot}.quad_error_978_deg + quad_error_1090_deg + abs({$first_plot}.quad_error_978_deg - quad_error_1090_deg))
let imbalance_db = 0.5*({$first_plot}.imbalance_978_db + imbalance_1090_db + abs({$first_plot}.imbalance_978_db - imbalance_1090_db))
print quad_error_deg
print imbalance_db
.endc
.end
