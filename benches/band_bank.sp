PassiveQuadOsc band bank on-resistance, Q and off-state stress
.param band1=1 band0=1 drive=1 inject=0 tank_amp=0 freq=978e6

* Feed supply and band word
Vsupply vdd_ext 0 {vdd}
Rsupply vdd_ext vdd 0.5
Vb1 b1_src 0 {band1*vdd}
Rb1 b1_src b1 1k
Vb0 b0_src 0 {band0*vdd}
Rb0 b0_src b0 1k

* Drive tank nodes in antiphase about vdd
Vtank_p tank_p 0 dc {vdd} ac {drive/2} sin({vdd} {tank_amp} {freq})
Vtank_n tank_n 0 dc {vdd} ac {drive/2} 180 sin({vdd} {-tank_amp} {freq})

* Probe branch currents
Vprobe0_p tank_p t0_p 0
Vprobe0_n tank_n t0_n 0
Vprobe1_p tank_p t1_p 0
Vprobe1_n tank_n t1_n 0

* Copy band bank, bit 0
* These lines repeat the band bank of pqo_core and must be kept in step with it.
Xc0_p t0_p s0_p cap_cmim w=21.6u l=21.6u
Xc0_n t0_n s0_n cap_cmim w=21.6u l=21.6u
Xsw0 s0_p b0 s0_n 0 sg13_lv_nmos w=90u l=0.13u ng=18
Xrs0_p s0_p m0 0 rppd w=0.5u l=40u
Xrs0_n s0_n m0 0 rppd w=0.5u l=40u
Xra0 c0 m0 0 rppd w=0.5u l=80u
Xrb0 m0 0 0 rppd w=0.5u l=80u
Xinv0_p c0 b0 vdd vdd sg13_lv_pmos w=1u l=0.13u
Xinv0_n c0 b0 0 0 sg13_lv_nmos w=0.5u l=0.13u

* Copy band bank, bit 1
Xc1_p t1_p s1_p cap_cmim w=30.6u l=30.6u
Xc1_n t1_n s1_n cap_cmim w=30.6u l=30.6u
Xsw1 s1_p b1 s1_n 0 sg13_lv_nmos w=180u l=0.13u ng=36
Xrs1_p s1_p m1 0 rppd w=0.5u l=40u
Xrs1_n s1_n m1 0 rppd w=0.5u l=40u
Xra1 c1 m1 0 rppd w=0.5u l=80u
Xrb1 m1 0 0 rppd w=0.5u l=80u
Xinv1_p c1 b1 vdd vdd sg13_lv_pmos w=1u l=0.13u
Xinv1_n c1 b1 0 0 sg13_lv_nmos w=0.5u l=0.13u

* Inject test current across each switch
Iinject0 s0_n s0_p dc 0 ac {inject}
Iinject1 s1_n s1_p dc 0 ac {inject}

.options method=gear reltol=1e-4

.control
* Measure branch Q and capacitance, bits set then clear
foreach word 1 0
  alterparam band1 = $word
  alterparam band0 = $word
  alterparam drive = 1
  alterparam inject = 0
  reset
  ac lin 1 978e6 978e6
  let omega = 2*pi*978e6
  let y0 = i(vprobe0_p)/(v(tank_p)-v(tank_n))
  let y1 = i(vprobe1_p)/(v(tank_p)-v(tank_n))
  let q0 = imag(y0)/real(y0)
  let q1 = imag(y1)/real(y1)
  let c0 = 2e12*imag(y0)/omega
  let c1 = 2e12*imag(y1)/omega
  let rp0 = 1e-3/real(y0)
  let rp1 = 1e-3/real(y1)
  echo "bit0_q_$word = $&q0"
  echo "bit1_q_$word = $&q1"
  echo "bit0_c_pf_$word = $&c0"
  echo "bit1_c_pf_$word = $&c1"
  echo "bit0_rp_kohm_$word = $&rp0"
  echo "bit1_rp_kohm_$word = $&rp1"
  destroy
end

* Measure switch on-resistance at 1 MHz
alterparam band1 = 1
alterparam band0 = 1
alterparam drive = 0
alterparam inject = 1
reset
ac lin 1 1e6 1e6
let ron0 = real(v(s0_p)-v(s0_n))
let ron1 = real(v(s1_p)-v(s1_n))
echo "bit0_ron_ohm = $&ron0"
echo "bit1_ron_ohm = $&ron1"
destroy

* Drive band word 0 at 1.5 V peak differential, keep the last 100 ns
alterparam band1 = 0
alterparam band0 = 0
alterparam drive = 0
alterparam inject = 0
alterparam tank_amp = 0.75
alterparam freq = 1.2e9
reset
tran 5p 400n 300n
write band_bank_stress.raw v(tank_p) v(tank_n) v(b0) v(b1) v(s0_p) v(s0_n) v(s1_p) v(s1_n) v(m0) v(m1)
.endc
.end
