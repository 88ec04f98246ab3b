* PassiveQuadOsc divider
.subckt pqo_divider tank_p tank_n en_div div_clk vdd vss

* enable
Xen_pmos en_b en_div vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum, drives only the two reset gates
Xen_nmos en_b en_div vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum

* tank_p amplifier
* Self-biased at its trip point through Xrf_p. With en_div low the foot is open and Xhold_p
* pulls amp_p, and through Xrf_p the input, to vdd, where the tank's DC sits, so nothing
* draws current and the clock rests low.
Xcc_p tank_p in_p cap_cmim w=6u l=6u $ 54 fF, about five times the amplifier input, so close to 90 percent of the tank swing reaches it
Xrf_p in_p amp_p vss rppd w=0.5u l=96u $ 50 kOhm, input corner near 0.2 GHz with the amplifier's gain, bias settled within 8 ns of enable
Xamp_p_pmos amp_p in_p vdd vdd sg13_lv_pmos w=2u l=0.13u $ twice the NMOS puts the trip point near vdd/2; about 22 uA at trip, typical
Xamp_p_nmos amp_p in_p foot_p vss sg13_lv_nmos w=1u l=0.13u $ minimum length and small gate for the tank load budget
Xfoot_p foot_p en_div vss vss sg13_lv_nmos w=2u l=0.13u $ twice the amplifier NMOS, about 10 mV at the bias point
Xhold_p amp_p en_div vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum, holds only leakage
Xsquare_p_pmos clock amp_p vdd vdd sg13_lv_pmos w=2u l=0.13u $ same ratio as the amplifier, so it switches at the amplifier's bias
Xsquare_p_nmos clock amp_p vss vss sg13_lv_nmos w=1u l=0.13u $ drives the four clock gates of the first stage

* tank_n dummy
* A copy of the tank_p amplifier and its load, so both tank nodes see the same input.
Xcc_n tank_n in_n cap_cmim w=6u l=6u $ same as Xcc_p
Xrf_n in_n amp_n vss rppd w=0.5u l=96u $ same as Xrf_p
Xamp_n_pmos amp_n in_n vdd vdd sg13_lv_pmos w=2u l=0.13u $ same as Xamp_p_pmos
Xamp_n_nmos amp_n in_n foot_n vss sg13_lv_nmos w=1u l=0.13u $ same as Xamp_p_nmos
Xfoot_n foot_n en_div vss vss sg13_lv_nmos w=2u l=0.13u $ same as Xfoot_p
Xhold_n amp_n en_div vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ same as Xhold_p
Xsquare_n_pmos clock_dummy amp_n vdd vdd sg13_lv_pmos w=2u l=0.13u $ same as Xsquare_p_pmos, the load the amplifier sees
Xsquare_n_nmos clock_dummy amp_n vss vss sg13_lv_nmos w=1u l=0.13u $ same as Xsquare_p_nmos

* first divide-by-2
* True single-phase clock flip-flop with its inverted output fed back, toggling half on each
* rising edge of clock. The reset holds half low with en_div low, which with clock low leaves
* every node of both stages driven.
Xfirst_1 first_stack half vdd vdd sg13_lv_pmos w=1u l=0.13u $ two PMOS in series pull first_x up, 1 um each
Xfirst_2 first_x clock first_stack vdd sg13_lv_pmos w=1u l=0.13u $ as Xfirst_1
Xfirst_3 first_x half vss vss sg13_lv_nmos w=0.5u l=0.13u $ a single NMOS, half the width of the PMOS stack
Xfirst_4 first_y clock vdd vdd sg13_lv_pmos w=1u l=0.13u $ 1 um devices throughout: the stages toggle up to 2.8 GHz at slow_1p14V_m40C
Xfirst_5 first_y first_x first_eval vss sg13_lv_nmos w=1u l=0.13u $ two NMOS in series discharge first_y, 1 um each
Xfirst_6 first_eval clock vss vss sg13_lv_nmos w=1u l=0.13u $ as Xfirst_5
Xfirst_7 half first_y vdd vdd sg13_lv_pmos w=1u l=0.13u $ drives half into its own feedback and the second stage's four clock gates
Xfirst_8 half clock first_pull vss sg13_lv_nmos w=1u l=0.13u $ two NMOS in series pull half down, 1 um each
Xfirst_9 first_pull first_y vss vss sg13_lv_nmos w=1u l=0.13u $ as Xfirst_8
Xfirst_reset half en_b vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum, so it hardly loads half

* second divide-by-2
* A copy of the first, clocked by half; it holds the same sizes for the same layout.
Xsecond_1 second_stack quarter vdd vdd sg13_lv_pmos w=1u l=0.13u $ same as Xfirst_1
Xsecond_2 second_x half second_stack vdd sg13_lv_pmos w=1u l=0.13u $ same as Xfirst_2
Xsecond_3 second_x quarter vss vss sg13_lv_nmos w=0.5u l=0.13u $ same as Xfirst_3
Xsecond_4 second_y half vdd vdd sg13_lv_pmos w=1u l=0.13u $ same as Xfirst_4
Xsecond_5 second_y second_x second_eval vss sg13_lv_nmos w=1u l=0.13u $ same as Xfirst_5
Xsecond_6 second_eval half vss vss sg13_lv_nmos w=1u l=0.13u $ same as Xfirst_6
Xsecond_7 quarter second_y vdd vdd sg13_lv_pmos w=1u l=0.13u $ same as Xfirst_7
Xsecond_8 quarter half second_pull vss sg13_lv_nmos w=1u l=0.13u $ same as Xfirst_8
Xsecond_9 second_pull second_y vss vss sg13_lv_nmos w=1u l=0.13u $ same as Xfirst_9
Xsecond_reset quarter en_b vss vss sg13_lv_nmos w=0.15u l=0.13u $ same as Xfirst_reset

* output buffer
* quarter rises one gate later than it falls, because its rise waits for second_y to
* discharge. The buffer is skewed to take that back, which holds the duty within 0.4 percent
* of 50 percent at every CI corner, where a first buffer of 1 um PMOS and 0.5 um NMOS gave
* 46.8 percent at slow_1p14V_85C.
Xbuffer_1_pmos quarter_b quarter vdd vdd sg13_lv_pmos w=0.7u l=0.13u $ equal to the NMOS, so quarter_b rises slowly and delays the fall of div_clk
Xbuffer_1_nmos quarter_b quarter vss vss sg13_lv_nmos w=0.7u l=0.13u $ strong pull-down speeds the rise of div_clk
Xbuffer_2_pmos div_clk quarter_b vdd vdd sg13_lv_pmos w=4u l=0.13u $ 60 ps to 105 ps edges (20 to 80 percent) into a pin and 200 um of route, 42 fF
Xbuffer_2_nmos div_clk quarter_b vss vss sg13_lv_nmos w=1.5u l=0.13u $ weaker than the PMOS to center the duty

.ends pqo_divider
