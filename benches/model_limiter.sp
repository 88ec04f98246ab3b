PassiveQuadOsc model: tail current against tank amplitude
* benches/model.py fills in the fields written between at signs.
* The tank nodes are driven in antiphase at an amplitude (peak differential). The in-phase
* fundamental of the differential current is what the pair, after the limiter, gives the tank
* net of the circuit's own losses.
.include @HEADER@
.include @NETLIST@
.param boost_set=0 amplitude=0.9

* supplies and controls
Vsupply vdd 0 {vdd}
Iref vdd iref 20u
Ven en 0 {vdd}
Vtune vtune 0 0.6
Vb1 b1 0 0
Vb0 b0 0 0
Vboost boost 0 {boost_set*vdd}

* tank drive
Vtank_p tank_p 0 sin({vdd} {0.5*amplitude} @FREQ@)
Vtank_n tank_n 0 sin({vdd} {-0.5*amplitude} @FREQ@)

* circuit and mixer loads
Xdut tank_p tank_n i_p i_n q_p q_n vtune b1 b0 boost iref en vdd 0 pqo_top
Cl_ip i_p 0 0.5p
Cl_in i_n 0 0.5p
Cl_qp q_p 0 0.5p
Cl_qn q_n 0 0.5p

.options method=gear reltol=1e-4
.save i(vtank_p) i(vtank_n)
.control
foreach boost 0 1
  alterparam boost_set = $boost
  foreach amp @AMPLITUDES@
    alterparam amplitude = $amp
    reset
    tran 5p @STOP@ @FROM@
    wrdata drive_b{$boost}_a{$amp}.txt i(vtank_p) i(vtank_n)
    destroy
  end
end
.endc
.end
