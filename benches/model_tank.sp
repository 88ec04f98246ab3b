PassiveQuadOsc model: tank admittance, band words and followers
* benches/model.py fills in the fields written between at signs.
* The tank nodes are driven in antiphase about vdd with the circuit at its operating point,
* which is the enabled equilibrium; the admittance includes the pair's negative conductance.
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

* tank drive and follower probe
Vtank_p tank_p 0 dc {vdd} ac 1
Vtank_n tank_n 0 dc {vdd} ac 1 180
Iout 0 @OUT_P@ dc 0 ac 0

* circuit and mixer loads
Xdut tank_p tank_n i_p i_n q_p q_n vtune b1 b0 boost iref en vdd 0 pqo_top
Cl_ip i_p 0 0.5p
Cl_in i_n 0 0.5p
Cl_qp q_p 0 0.5p
Cl_qn q_n 0 0.5p

.control
let omega = 2*pi*@FREQ@

* differential admittance at each band word, tail step and tuning voltage
foreach point @POINTS@
  let b1 = floor($point / 100)
  let b0 = floor($point / 10) - 10 * b1
  let bo = $point - 100 * b1 - 10 * b0
  let v1 = b1 * @VDD@
  let v0 = b0 * @VDD@
  let vb = bo * @VDD@
  alter vb1 dc = $&v1
  alter vb0 dc = $&v0
  alter vboost dc = $&vb
  foreach vt @VTUNES@
    alter vtune dc = $vt
    ac lin 1 @FREQ@ @FREQ@
    let yd = (-i(vtank_p) + i(vtank_n)) / (2 * (v(tank_p) - v(tank_n)))
    let g = real(yd)
    let c = imag(yd)/omega
    echo "tank $point $vt $&g $&c"
    destroy
  end
end

* follower gain and output resistance at 1 MHz, and its output level
alter vb1 dc = 0
alter vb0 dc = 0
alter vboost dc = 0
alter vtune dc = 0.6
op
let level = v(@OUT_P@)
echo "follower_level $&level"
destroy
ac lin 1 1e6 1e6
let gain = real(v(@OUT_P@)/v(tank_p))
echo "follower_gain $&gain"
destroy
alter vtank_p acmag = 0
alter vtank_n acmag = 0
alter iout acmag = 1m
ac lin 1 1e6 1e6
let rout = real(v(@OUT_P@))/1m
echo "follower_rout $&rout"
.endc
.end
