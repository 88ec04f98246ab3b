PassiveQuadOsc bias cell: tail current after enable
.param vtune_set=0.6 boost_set=1

* supplies and controls
* en rises at 5 ns and stays high for 3 us. It then falls for 100 ns and rises again, so that
* the second enable shows the reset of the bypass delay.
Vsupply vdd_ext 0 {vdd}
Rsupply vdd_ext vdd 0.5
Iref vdd iref 20u
Ven en_src 0 dc {vdd} pwl(0 0 5n 0 5.2n {vdd} 3005n {vdd} 3005.2n 0 3105n 0 3105.2n {vdd})
Ren en_src en 50
Vtune vtune_src 0 {vtune_set}
Rtune vtune_src vtune 1k
Vb1 b1 0 0
Vb0 b0 0 0
Vboost boost_src 0 {boost_set*vdd}
Rboost boost_src boost 1k

* tail load, the pair at its DC point with both tank nodes at vdd
Vtank_p tank_p vdd 0
Vtank_n tank_n vdd 0
Xcore tank_p tank_n pair_tail vtune b1 b0 vdd 0 pqo_core
Vtail pair_tail tail 0

* bias cell, with the buffer's sinks on nbias
Xbias iref en boost tail nbias tank_p tank_n vdd 0 pqo_bias
Xbuffer tank_p tank_n out_p out_n nbias en vdd 0 pqo_buffer

.options method=gear reltol=1e-4
.save i(vtail) v(en) v(nbias) v(xbias.tail_gate) v(xbias.bypass) v(xbias.bypass_late) v(xbias.bypass_delay)
.tran 1n 3400n 0 2n
.control
run
write bias_enable.raw

* Take the final tail current from the operating point with en high
op
write bias_enable_op.raw
.endc
.end
