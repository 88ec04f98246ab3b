PassiveQuadOsc channels: tail operating point, tank Q and varactor bias noise at one setting
* benches/channels.py fills in the fields written between at signs and runs this deck at each 1090 MHz setting.
* Sources and loads are those of benches/channels_run.sp, with Itest added across the tank.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/ip/tank_inductor.spice
.param vtune_set=@VTUNE@ band1=@BAND1@ band0=@BAND0@ boost_set=@BOOST@

* supplies and controls
* en starts high for the tail operating point and is then altered to 0.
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

* differential test current for the tank impedance, 1 A AC
Itest tank_n tank_p dc 0 ac 1

.control
* Tail operating point with the oscillator enabled (its unstable DC point)
op
let tail_main_gm_s = @n.xdut.xvco.xbias.xtail_main.nsg13_lv_nmos[gm]
let tail_boost_gm_s = @n.xdut.xvco.xbias.xtail_boost.nsg13_lv_nmos[gm]
let tail_main_ids_a = @n.xdut.xvco.xbias.xtail_main.nsg13_lv_nmos[ids]
let tail_boost_ids_a = @n.xdut.xvco.xbias.xtail_boost.nsg13_lv_nmos[ids]
print tail_main_gm_s tail_boost_gm_s tail_main_ids_a tail_boost_ids_a

* Boost leg current, the tail step by which pushing is measured
alter vboost dc = @VDD@
op
let boost_leg_on_a = @n.xdut.xvco.xbias.xtail_boost.nsg13_lv_nmos[ids]
print boost_leg_on_a
alter vboost dc = @BOOST_V@

* Hold the oscillator off, so the linearised circuit is stable;
* the tank nodes sit at vdd through the inductor.
alter ven dc = 0
op
let held_tank_p_v = v(tank_p)
let held_x_p_v = v(xdut.xvco.xcore.x_p)
let held_vtune_v = v(vtune)
print held_tank_p_v held_x_p_v held_vtune_v

* Differential tank impedance around the band
ac lin 1101 0.7g 1.5g
write @AC_RAW@ v(tank_p,tank_n)

* Noise of the varactor gate against vtune at 1 MHz, every device's share
noise v(xdut.xvco.xcore.x_p, vtune) vtune lin 1 1meg 1meg 1
print all
.endc
.end
