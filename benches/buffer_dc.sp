* PassiveQuadOsc bias and buffer DC testbench

* Feed the supply and the reference
Vsupply supply 0 {vdd}
Rsupply supply vdd 0.5
Vbuffer_meter vdd vdd_buffer 0
Iref vdd iref 20u

* Step en at 200 ns and boost at 2 us
Ven en_drive 0 PWL(0 0 200n 0 200.2n {vdd})
Ren en_drive en 50
Vboost boost_drive 0 PWL(0 0 2u 0 2.0002u {vdd})
Rboost boost_drive boost 1k

* Hold the tail at 0.6 V, then step it to 0.5 V and 0.7 V
Vtail tail 0 PWL(0 0.6 1u 0.6 1.0002u 0.5 1.4u 0.5 1.4002u 0.7 1.8u 0.7 1.8002u 0.6
+ 2.6u 0.6 2.6002u 0.5 3u 0.5 3.0002u 0.7 3.4u 0.7)

* Place the blocks
Xbias iref en boost tail nbias tank_p tank_n vdd 0 pqo_bias
Xbuffer vdd vdd out_p out_n nbias en vdd_buffer 0 pqo_buffer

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
.save i(vsupply) i(vbuffer_meter) i(vtail) v(nbias) v(iref) v(out_p) v(out_n)
.save v(xbias.main_drain) v(xbias.reference_drain) v(xbuffer.sink_drain_p) v(xbuffer.vcasc) v(xbuffer.cascode_src_p)

.control
echo "buffer_dc: running enable, tail and boost steps for 3.4 us"
tran 1n 3.4u

* Measure the disabled supply current
meas tran disabled_a avg i(vsupply) from=100n to=200n
let disabled_ua = -1e6 * disabled_a

* Measure the tail with boost low
meas tran tail_boost_0 find i(vtail) at=1u
meas tran tail_boost_0_low find i(vtail) at=1.4u
meas tran tail_boost_0_high find i(vtail) at=1.8u
let tail_ma_boost_0 = -1e3 * tail_boost_0
let tail_ma_boost_0_at_0p5v = -1e3 * tail_boost_0_low
let tail_ma_boost_0_at_0p7v = -1e3 * tail_boost_0_high

* Measure the tail with boost high
meas tran tail_boost_1 find i(vtail) at=2.6u
meas tran tail_boost_1_low find i(vtail) at=3u
meas tran tail_boost_1_high find i(vtail) at=3.4u
let tail_ma_boost_1 = -1e3 * tail_boost_1
let tail_ma_boost_1_at_0p5v = -1e3 * tail_boost_1_low
let tail_ma_boost_1_at_0p7v = -1e3 * tail_boost_1_high

* Measure the buffer operating point
* The sink current is half the follower supply current, because the load is AC coupled.
meas tran buffer_a find i(vbuffer_meter) at=1u
let sink_ma = 0.5e3 * buffer_a
meas tran follower_out_dc_v find v(out_p) at=1u
meas tran iref_diode_v find v(iref) at=1u
meas tran nbias_v find v(nbias) at=1u
meas tran reference_drain_v find v(xbias.reference_drain) at=1u
meas tran sink_drain_v find v(xbuffer.sink_drain_p) at=1u
meas tran vcasc_v find v(xbuffer.vcasc) at=1u
meas tran cascode_src_v find v(xbuffer.cascode_src_p) at=1u
let switch_drop_mv = 1000 * (cascode_src_v - sink_drain_v)
meas tran tail_mirror_vds_at_0p5v find v(xbias.main_drain) at=1.4u

* Find the last exit from a 2 % band after enable
let buffer_ma = 0.5e3 * i(vbuffer_meter)
let tail_ma = -1e3 * i(vtail)
meas tran sink_high_at when buffer_ma=1.02*sink_ma cross=last from=200n to=1u
meas tran sink_low_at when buffer_ma=0.98*sink_ma cross=last from=200n to=1u
meas tran tail_high_at when tail_ma=1.02*tail_ma_boost_0 cross=last from=200n to=1u
meas tran tail_low_at when tail_ma=0.98*tail_ma_boost_0 cross=last from=200n to=1u
let sink_settle_ns = ((sink_high_at gt sink_low_at) * sink_high_at + (sink_high_at le sink_low_at) * sink_low_at - 200n) * 1e9
let tail_settle_ns = ((tail_high_at gt tail_low_at) * tail_high_at + (tail_high_at le tail_low_at) * tail_low_at - 200n) * 1e9
meas tran nbias_max_v max v(nbias) from=200n to=1u
meas tran nbias_min_v min v(nbias) from=200n to=1u

echo "buffer_dc: figures"
print disabled_ua
print tail_ma_boost_0
print tail_ma_boost_1
print tail_ma_boost_0_at_0p5v
print tail_ma_boost_0_at_0p7v
print tail_ma_boost_1_at_0p5v
print tail_ma_boost_1_at_0p7v
print sink_ma
print follower_out_dc_v
print iref_diode_v
print nbias_v
print reference_drain_v
print sink_drain_v
print vcasc_v
print switch_drop_mv
print tail_mirror_vds_at_0p5v
print sink_settle_ns
print tail_settle_ns
print nbias_max_v
print nbias_min_v
.endc

.end
