PassiveQuadOsc model: varactor branch C(V) and divider
* benches/model.py fills in the fields written between at signs.
* Both gates are held by sources, the tank nodes sit at vdd, and the rest of the circuit is at
* its operating point, so each source sees its gate capacitance, its coupling cap and the wiring.
.include @HEADER@
.include @NETLIST@

* supplies and controls
Vsupply vdd 0 {vdd}
Iref vdd iref 20u
Ven en 0 {vdd}
Vtune vtune 0 0.6
Vb1 b1 0 0
Vb0 b0 0 0
Vboost boost 0 0

* tank nodes at vdd, gates held in antiphase
Vtank_p tank_p 0 dc {vdd} ac 0
Vtank_n tank_n 0 dc {vdd} ac 0
Vgate_p @X_P@ 0 dc 0.9 ac 1
Vgate_n @X_N@ 0 dc 0.9 ac 1 180

* circuit and mixer loads
Xdut tank_p tank_n i_p i_n q_p q_n vtune b1 b0 boost iref en vdd 0 pqo_top
Cl_ip i_p 0 0.5p
Cl_in i_n 0 0.5p
Cl_qp q_p 0 0.5p
Cl_qn q_n 0 0.5p

.control
let omega = 2*pi*@FREQ@

* divider: current of the gate source at two DC levels
foreach vg 0.8 1.0
  alter vgate_p dc = $vg
  alter vgate_n dc = $vg
  op
  let ip = -i(vgate_p)
  let in = -i(vgate_n)
  echo "divider $vg $&ip $&in"
  destroy
end

* gate admittance over gate voltage at each tuning voltage
foreach vt @VTUNES@
  alter vtune dc = $vt
  foreach vg @GATES@
    alter vgate_p dc = $vg
    alter vgate_n dc = $vg
    ac lin 1 @FREQ@ @FREQ@
    let cp = imag(-i(vgate_p)/v(@X_P@))/omega
    let cn = imag(-i(vgate_n)/v(@X_N@))/omega
    echo "gate $vt $vg $&cp $&cn"
    destroy
  end
end

* coupling caps: gate current for an antiphase tank drive
alter vgate_p dc = 0.9
alter vgate_n dc = 0.9
alter vgate_p acmag = 0
alter vgate_n acmag = 0
alter vtank_p acmag = 1
alter vtank_n acmag = 1
alter vtank_n acphase = 180
ac lin 1 @FREQ@ @FREQ@
let cp = imag(i(vgate_p)/v(tank_p))/omega
let cn = imag(i(vgate_n)/v(tank_n))/omega
echo "coupling $&cp $&cn"
.endc
.end
