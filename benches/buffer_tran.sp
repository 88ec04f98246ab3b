* PassiveQuadOsc buffer transient testbench

* Feed the supply and the reference
Vsupply supply 0 {vdd}
Rsupply supply vdd 0.5
Iref vdd iref 20u

* Hold en and boost high
Ven en_drive 0 {vdd}
Ren en_drive en 50
Vboost boost_drive 0 {vdd}
Rboost boost_drive boost 1k

* Hold the tail at 0.6 V with 100 mV of ripple at twice the tank frequency
Vtail tail 0 SIN(0.6 0.1 1.956e9 0 0 0)

* Drive the tank nodes, 1.0 V peak differential at 978 MHz
Vtank_p drive_p 0 SIN({vdd} 0.5 978e6 0 0 0)
Vtank_n drive_n 0 SIN({vdd} 0.5 978e6 0 0 180)
Rtank_p drive_p tank_p 200
Rtank_n drive_n tank_n 200

* Place the blocks
Xbias iref en boost tail nbias tank_p tank_n vdd 0 pqo_bias
Xbuffer tank_p tank_n out_p out_n nbias en vdd 0 pqo_buffer

* Load with the hybrid and mixer model
Rload_p1 out_p load_p1 150
Cload_p1 load_p1 0 0.8p
Rload_p2 out_p load_p2 150
Cload_p2 load_p2 0 0.8p
Cload_p3 out_p 0 0.3p
Rload_n1 out_n load_n1 150
Cload_n1 load_n1 0 0.8p
Rload_n2 out_n load_n2 150
Cload_n2 load_n2 0 0.8p
Cload_n3 out_n 0 0.3p

.options method=gear reltol=1e-4
.save v(tank_p) v(tank_n) v(out_p) v(out_n) v(nbias) v(xbuffer.vcasc) i(vtail) v(xbias.main_drain)
.save v(xbuffer.sink_drain_p) v(xbuffer.sink_drain_n) v(xbuffer.cascode_src_p) v(xbuffer.cascode_src_n)
.save @n.xbuffer.xfollow_p.nsg13_lv_nmos[ids] @n.xbuffer.xfollow_n.nsg13_lv_nmos[ids]
.save @n.xbuffer.xsink_p.nsg13_lv_nmos[ids] @n.xbuffer.xsink_n.nsg13_lv_nmos[ids]
.save @n.xbias.xtail_main.nsg13_lv_nmos[ids] @n.xbias.xtail_boost.nsg13_lv_nmos[ids]

.control
echo "buffer_tran: running 30 ns of 978 MHz drive"
tran 5p 30n

* Measure ten cycles after the bias has settled
let out_diff = v(out_p) - v(out_n)
let tank_diff = v(tank_p) - v(tank_n)
meas tran out_pp pp out_diff from=18n to=28.2249n
meas tran tank_pp pp tank_diff from=18n to=28.2249n
let follower_gain = out_pp / tank_pp
let out_swing_mv = 500 * out_pp
let tank_swing_mv = 500 * tank_pp

* Check the headroom at the bottom of the swing
meas tran out_p_min min v(out_p) from=18n to=28.2249n
meas tran out_n_min min v(out_n) from=18n to=28.2249n
let out_min_v = (out_p_min lt out_n_min) * out_p_min + (out_p_min ge out_n_min) * out_n_min
meas tran sink_p_min min v(xbuffer.sink_drain_p) from=18n to=28.2249n
meas tran sink_n_min min v(xbuffer.sink_drain_n) from=18n to=28.2249n
let sink_vds_min_v = (sink_p_min lt sink_n_min) * sink_p_min + (sink_p_min ge sink_n_min) * sink_n_min
let switch_p_mv = 1000 * (v(xbuffer.cascode_src_p) - v(xbuffer.sink_drain_p))
meas tran switch_drop_max_mv max switch_p_mv from=18n to=28.2249n

* Check the follower for cut-off on the falling edge
let follower_p_ma = 1000 * @n.xbuffer.xfollow_p.nsg13_lv_nmos[ids]
let sink_p_ma = 1000 * @n.xbuffer.xsink_p.nsg13_lv_nmos[ids]
meas tran follower_min_ma min follower_p_ma from=18n to=28.2249n
meas tran sink_min_ma min sink_p_ma from=18n to=28.2249n
meas tran sink_max_ma max sink_p_ma from=18n to=28.2249n
meas tran out_dc_v avg v(out_p) from=18n to=28.2249n

* Check the tail mirror under ripple
let tail_ma = -1e3 * i(vtail)
let mirror_ma = 1e3 * (@n.xbias.xtail_main.nsg13_lv_nmos[ids] + @n.xbias.xtail_boost.nsg13_lv_nmos[ids])
meas tran tail_ma_avg avg tail_ma from=18n to=28.2249n
meas tran mirror_ma_min min mirror_ma from=18n to=28.2249n
meas tran mirror_ma_max max mirror_ma from=18n to=28.2249n
meas tran tail_mirror_vds_min_v min v(xbias.main_drain) from=18n to=28.2249n

echo "buffer_tran: figures"
print follower_gain
print out_swing_mv
print tank_swing_mv
print out_min_v
print sink_vds_min_v
print switch_drop_max_mv
print follower_min_ma
print sink_min_ma
print sink_max_ma
print out_dc_v
print tail_ma_avg
print mirror_ma_min
print mirror_ma_max
print tail_mirror_vds_min_v
.endc

.end
