PassiveQuadOsc model: pair current against differential tank voltage
* benches/model.py fills in the fields written between at signs.
.include @HEADER@
.include @NETLIST@
.param boost_set=0

* supplies and controls
Vsupply vdd 0 {vdd}
Iref vdd iref 20u
Ven en 0 {vdd}
Vtune vtune 0 0.6
Vb1 b1 0 0
Vb0 b0 0 0
Vboost boost 0 {boost_set*vdd}

* tank nodes at vdd plus and minus half of vdiff, through ammeters
Vdiff vdiff 0 0
Edrive_p drive_p 0 vol='vdd + 0.5*v(vdiff)'
Edrive_n drive_n 0 vol='vdd - 0.5*v(vdiff)'
Vsense_p drive_p tank_p 0
Vsense_n drive_n tank_n 0

* circuit and mixer loads
Xdut tank_p tank_n i_p i_n q_p q_n vtune b1 b0 boost iref en vdd 0 pqo_top
Cl_ip i_p 0 0.5p
Cl_in i_n 0 0.5p
Cl_qp q_p 0 0.5p
Cl_qn q_n 0 0.5p

.control
foreach boost 0 1
  alterparam boost_set = $boost
  reset
  dc vdiff -@SPAN@ @SPAN@ @STEP@
  let total = i(vsense_p) + i(vsense_n)
  let diff = 0.5 * (i(vsense_p) - i(vsense_n))
  wrdata pair_boost{$boost}.txt total diff
  destroy
end
.endc
.end
