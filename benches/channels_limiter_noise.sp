PassiveQuadOsc channels: limiter and tail noise at the oscillating operating point
* benches/channels.py fills in the fields written between at signs and runs this deck at each 1090 MHz setting.
* Sources and loads are those of benches/channels_noise.sp with en high.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/ip/tank_inductor.spice
.param vtune_set=@VTUNE@ band1=@BAND1@ band0=@BAND0@ boost_set=@BOOST@ hold=0

* supplies and controls
Vsupply vdd_ext 0 {vdd}
Rsupply vdd_ext vdd 0.5
Iref vdd iref 20u
Ven en_src 0 dc {vdd}
Ren en_src en 50
Vtune vtune_src 0 dc {vtune_set} ac 0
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

* Hold the detector gates
* In oscillation the detectors conduct on the tank peaks; at the DC point they are off. These
* bench sources set both gates to the level at which the injection device carries the mean
* current of the oscillating run, so the limiter's noise is taken at that operating point.
Vhold_p xdut.xvco.xbias.lim_gate_p 0 dc {hold}
Vhold_n xdut.xvco.xbias.lim_gate_n 0 dc {hold}

* test current into the tail node, for its impedance
Itest 0 xdut.xvco.tail dc 0 ac 0

.control
set numdgt=8
let target = @INJECT_A@

* Find the gate level by bisection on the injected current
let low = 0
let high = @VDD@
let step = 0
while step < 26
  let middle = 0.5*(low + high)
  alterparam hold = $&middle
  reset
  op
  let inject = abs(@n.xdut.xvco.xbias.xlim_inject.nsg13_lv_pmos[ids])
  if inject > target
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let hold_v = middle
let hold_inject_a = inject
let hold_mirror_a = abs(@n.xdut.xvco.xbias.xlim_mirror.nsg13_lv_pmos[ids])
let hold_inject_gm_s = @n.xdut.xvco.xbias.xlim_inject.nsg13_lv_pmos[gm]
print hold_v hold_inject_a hold_mirror_a hold_inject_gm_s

* Noise at the tail node near twice the carrier, then at the offset
noise v(xdut.xvco.tail) vtune lin 1 @F2@ @F2@ 1
echo "tail noise at twice the carrier"
print all
noise v(xdut.xvco.tail) vtune lin 1 @OFFSET@ @OFFSET@ 1
echo "tail noise at the offset"
print all

* Tail node impedance at both frequencies, 1 A into the node
alter Itest ac = 1
ac lin 1 @F2@ @F2@
let tail_z_2f0_ohm = mag(v(xdut.xvco.tail))
print tail_z_2f0_ohm
ac lin 1 @OFFSET@ @OFFSET@
let tail_z_offset_ohm = mag(v(xdut.xvco.tail))
print tail_z_offset_ohm
.endc
.end
