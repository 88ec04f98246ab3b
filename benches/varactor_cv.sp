PassiveQuadOsc varactor branch C(V)
.param vtune_set=0.15 tank_amp=0.5 freq=978e6

* Copy one side of the varactor branch
* These lines repeat the varactor branch of pqo_core and must be kept in step with it.
.subckt varactor_side tank x vtune vdd vss
Xcc1 tank x cap_cmim w=57.7u l=57.7u
Xcc2 tank x cap_cmim w=57.7u l=57.7u
Xvar vtune x vtune vss sg13_lv_nmos w=720u l=0.5u ng=72
Xdt vdd x vss rppd w=1u l=24u
Xdb x vss vss rppd w=1u l=86u
.ends varactor_side

* Feed supply and vtune
Vsupply vdd_ext 0 {vdd}
Rsupply vdd_ext vdd 0.5
Vtune vtune_src 0 {vtune_set}
Rtune vtune_src vtune 1k

* Drive tank nodes in antiphase about vdd
Vtank_p tank_p 0 dc {vdd} ac 0.5 sin({vdd} {tank_amp} {freq})
Vtank_n tank_n 0 dc {vdd} ac 0.5 180 sin({vdd} {-tank_amp} {freq})

* Join both sides on vtune
Xside_p tank_p x_p vtune vdd 0 varactor_side
Xside_n tank_n x_n vtune vdd 0 varactor_side

.options method=gear reltol=1e-4
.save v(tank_p) v(tank_n) v(x_p) v(x_n) v(vtune) i(vtank_p) i(vtank_n)

* Sweep small-signal C, then drive both tuning ends
.control
shell rm -f varactor_ac.raw varactor_tran.raw
set appendwrite
foreach vt 0.15 0.25 0.35 0.45 0.55 0.65 0.75 0.85 0.95 1.05
  alterparam vtune_set = $vt
  reset
  op
  write varactor_ac.raw v(vtune) v(x_p)
  destroy
  ac lin 1 978e6 978e6
  write varactor_ac.raw v(tank_p) v(x_p) i(vtank_p)
  destroy
end
foreach vt 0.15 1.05
  foreach amp 0.40 0.50 0.60 0.70 0.80
    alterparam vtune_set = $vt
    alterparam tank_amp = $amp
    reset
    tran 5p 400n 300n
    write varactor_tran.raw v(vtune) v(tank_p) v(x_p) i(vtank_p)
    destroy
  end
end
.endc
.end
