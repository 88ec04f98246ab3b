PassiveQuadOsc bandsel: the whole circuit choosing its band word for both channels
* benches/bandsel.py fills in the fields written between at signs. Sources, kick and loads are
* those of benches/channels_run.sp; the logic runs in Icarus through d_cosim.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/ip/tank_inductor.spice

* supplies and controls
Vsupply vdd_ext 0 {vdd}
Rsupply vdd_ext vdd 0.5
Iref vdd iref 20u
Ven en_src 0 pwl(0 0 5n 0 5.2n {vdd})
Ren en_src en 50
Vtune vtune_src 0 pwl(@VTUNE_PWL@)
Rtune vtune_src vtune 1k
Vboost boost_src 0 {vdd}
Rboost boost_src boost 1k

* tank and circuit
Xinductor tank_p tank_n vdd tank_inductor
Xdut tank_p tank_n i_p i_n q_p q_n vtune b1 b0 boost iref en vdd 0 pqo_top

* mixer loads
Cl_ip i_p 0 0.5p
Cl_in i_n 0 0.5p
Cl_qp q_p 0 0.5p
Cl_qn q_n 0 0.5p

* start-up kick, 50 fC in 0.2 ns at enable
Ikick 0 tank_p pwl(0 0 5n 0 5.01n 250u 5.2n 250u 5.21n 0)

* divider (from the netlist) on its own supply meter, loaded by the logic's clock pin and its wire
Vdivider_meter vdd divider_vdd 0
Xdivider tank_p tank_n en div_clk divider_vdd 0 pqo_divider
Cdiv_clk div_clk 0 @DIV_CLK_LOAD@

* reference clock and the logic's inputs, changed on the falling edge of clk_ref
Vclk_ref clk_ref 0 pulse(0 {vdd} 0 100p 100p @REF_HIGH@ @REF_PERIOD@)
Vrst_n rst_n 0 pwl(0 0 @RESET_END@ 0 @RESET_RISE@ {vdd})
Vstart start 0 pwl(@START_PWL@)
Vchannel channel 0 pwl(@CHANNEL_PWL@)
Vlow logic_low 0 0
@TARGET_SOURCES@

* band-select logic: one input and one output vector, bridges with 100 ps edges
.model logic_block d_cosim simulation="ivlng" sim_args=["bandsel.vvp"] delay=100p
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
Ato_logic [@LOGIC_INPUTS@] [@DIGITAL_INPUTS@] to_logic
Alogic [@DIGITAL_INPUTS@] [@DIGITAL_OUTPUTS@] logic_block
Afrom_logic [@DIGITAL_OUTPUTS@] [fault done busy b1_src b0_src] from_logic
Rb1 b1_src b1 1k
Rb0 b0_src b0 1k
Rfault fault 0 1meg
Rdone done 0 1meg
Rbusy busy 0 1meg

* Relax reltol to 1e-3 and the largest step to 10 ps, which halves the run time. On 500 ns of
* this deck at typical the tank frequency read 1.1 MHz (0.1 %) lower than with reltol=1e-4 and
* 5 ps, a twentieth of the count quantum of 20 MHz.
.options method=gear reltol=1e-3
.save v(tank_p) v(tank_n) v(div_clk) v(vtune) v(vdd) i(Vsupply) i(Vdivider_meter)
.save v(b1) v(b0) v(boost) v(busy) v(done) v(fault) v(clk_ref) v(channel)
.tran 10p @STOP@
.control
run
write bandsel.raw
.endc
.end
