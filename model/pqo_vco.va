// PassiveQuadOsc behavioural model

`include "constants.vams"
`include "disciplines.vams"

module pqo_vco(tank_p, tank_n, i_p, i_n, q_p, q_n, vtune, b1, b0, boost, vdd, vss);
    inout tank_p, tank_n, i_p, i_n, q_p, q_n, vtune, b1, b0, boost, vdd, vss;
    electrical tank_p, tank_n, i_p, i_n, q_p, q_n, vtune, b1, b0, boost, vdd, vss;
    electrical x_p, x_n, out_p, out_n, mid0, mid1, mid2, mid3, envelope;

    // Tank inductor, one half per side, centre tap on vdd
    parameter real l_half = 4e-9 from (0:inf);
    parameter real r_half = 2.6 from [0:inf);

    // Varactor branch: coupling cap, gate divider and the gate capacitance C(V)
    // C(V) = c_low + c_slope V + (c_high - c_low) sigmoid(u) q / (kappa + q), u = (V - v_mid) / v_width,
    // q = ln(1 + exp(u)), with V the gate against vtune. Each term is a quadratic in vtune, which
    // carries the body effect.
    parameter real c_couple = 10e-12 from (0:inf);
    parameter real r_divider = 5e3 from (0:inf);
    parameter real k_divider = 0.78 from (0:1);
    parameter real c_low0 = 1e-12, c_low1 = 0, c_low2 = 0;
    parameter real c_high0 = 4e-12, c_high1 = 0, c_high2 = 0;
    parameter real v_mid0 = 0.4, v_mid1 = 0, v_mid2 = 0;
    parameter real v_width0 = 0.05, v_width1 = 0, v_width2 = 0;
    parameter real kappa0 = 1, kappa1 = 0, kappa2 = 0;
    parameter real c_slope0 = 0, c_slope1 = 0, c_slope2 = 0;

    // Differential tank capacitance outside the varactor branches, and loss against band word 0
    parameter real c_word0 = 2e-12, c_word1 = 2.4e-12, c_word2 = 2.8e-12, c_word3 = 3.2e-12;
    parameter real g_word0 = 0, g_word1 = 0, g_word2 = 0, g_word3 = 0;

    // Pair: differential current 0.5 i_pair tanh(v / v_sat), i_pair per tail step
    parameter real i_tail_low = 3.4e-3 from [0:inf);
    parameter real i_tail_high = 4.4e-3 from [0:inf);
    parameter real v_sat_low = 0.1 from (0:inf);
    parameter real v_sat_high = 0.1 from (0:inf);

    // Amplitude limiter: i_pair falls by g_limit per volt of envelope above a_on, softened over
    // a_soft. It is fitted to the in-phase fundamental under drive, so it also carries the loss
    // of the circuit outside the inductor at band word 0.
    parameter real g_limit = 0 from [0:inf);
    parameter real a_on = 0.8 from (0:inf);
    parameter real a_soft = 0.02 from (0:inf);
    parameter real tau_envelope = 5e-9 from (0:inf);

    // Followers
    parameter real a_follow = 0.8 from (0:inf);
    parameter real v_shift = 0.5;
    parameter real r_follow = 25 from (0:inf);

    // Hybrid, two RC stages
    parameter real r_stage1 = 400 from (0:inf);
    parameter real c_stage1 = 0.47e-12 from (0:inf);
    parameter real r_stage2 = 400 from (0:inf);
    parameter real c_stage2 = 0.32e-12 from (0:inf);

    // Logic threshold width of the control pins
    parameter real v_logic = 0.05 from (0:inf);

    branch (tank_p, vdd) inductor_p;
    branch (tank_n, vdd) inductor_n;

    real vt, c_low, c_high, v_mid, v_width, kappa, c_slope, bit0, bit1, high, word_c, word_g;
    real v_diff, rectified, excess, i_pair, v_sat, v_gate_p, v_gate_n;

    // Gate charge of one varactor, the integral of C(V)
    analog function real gate_charge;
        input v, c_lo, c_hi, v_centre, v_scale, k, slope;
        real v, c_lo, c_hi, v_centre, v_scale, k, slope, u, q;
        begin
            u = (v - v_centre) / v_scale;
            q = max(u, 0) + ln(1 + exp(-abs(u)));
            gate_charge = c_lo * v + 0.5 * slope * v * v + (c_hi - c_lo) * v_scale * (q - k * ln(1 + q / k));
        end
    endfunction

    // Smooth step of a control pin
    analog function real logic;
        input v, v_supply, v_scale;
        real v, v_supply, v_scale;
        begin
            logic = 0.5 * (1 + tanh((v - 0.5 * v_supply) / v_scale));
        end
    endfunction

    analog begin
        // Varactor curve at this tuning voltage
        // The quadratics are fitted from 0.15 V to 1.05 V; vt is held near that span, so that
        // a Newton step far outside it cannot make the width or kappa negative.
        vt = min(max(V(vtune, vss), 0.0), 1.2);
        c_low = c_low0 + vt * (c_low1 + vt * c_low2);
        c_high = c_high0 + vt * (c_high1 + vt * c_high2);
        v_mid = v_mid0 + vt * (v_mid1 + vt * v_mid2);
        v_width = v_width0 + vt * (v_width1 + vt * v_width2);
        kappa = kappa0 + vt * (kappa1 + vt * kappa2);
        c_slope = c_slope0 + vt * (c_slope1 + vt * c_slope2);
        v_width = max(v_width, 1e-3);
        kappa = max(kappa, 1e-2);

        // Band word and tail step
        bit0 = logic(V(b0, vss), V(vdd, vss), v_logic);
        bit1 = logic(V(b1, vss), V(vdd, vss), v_logic);
        high = logic(V(boost, vss), V(vdd, vss), v_logic);
        word_c = (1 - bit1) * ((1 - bit0) * c_word0 + bit0 * c_word1)
                 + bit1 * ((1 - bit0) * c_word2 + bit0 * c_word3);
        word_g = (1 - bit1) * ((1 - bit0) * g_word0 + bit0 * g_word1)
                 + bit1 * ((1 - bit0) * g_word2 + bit0 * g_word3);

        // Inductor halves
        V(inductor_p) <+ r_half * I(inductor_p) + l_half * ddt(I(inductor_p));
        V(inductor_n) <+ r_half * I(inductor_n) + l_half * ddt(I(inductor_n));

        // Fixed and band capacitance, and the losses outside the inductor
        v_diff = V(tank_p, tank_n);
        I(tank_p, tank_n) <+ ddt(word_c * v_diff) + word_g * v_diff;

        // Varactor branches
        v_gate_p = V(x_p, vtune);
        v_gate_n = V(x_n, vtune);
        I(tank_p, x_p) <+ c_couple * ddt(V(tank_p, x_p));
        I(tank_n, x_n) <+ c_couple * ddt(V(tank_n, x_n));
        I(x_p, vtune) <+ ddt(gate_charge(v_gate_p, c_low, c_high, v_mid, v_width, kappa, c_slope));
        I(x_n, vtune) <+ ddt(gate_charge(v_gate_n, c_low, c_high, v_mid, v_width, kappa, c_slope));
        I(x_p, vss) <+ (V(x_p, vss) - k_divider * V(vdd, vss)) / r_divider;
        I(x_n, vss) <+ (V(x_n, vss) - k_divider * V(vdd, vss)) / r_divider;

        // Amplitude envelope, pi/2 times the low-passed rectified tank voltage
        rectified = 0.5 * `M_PI * sqrt(v_diff * v_diff + 1e-6);
        I(envelope, vss) <+ V(envelope, vss) - rectified;
        I(envelope, vss) <+ tau_envelope * ddt(V(envelope, vss));

        // Tail current after the limiter
        excess = (V(envelope, vss) - a_on) / a_soft;
        if (excess > 0)
            excess = a_soft * (excess + ln(1 + exp(-excess)));
        else
            excess = a_soft * ln(1 + exp(excess));
        i_pair = (1 - high) * i_tail_low + high * i_tail_high - g_limit * excess;
        i_pair = 0.5 * (i_pair + sqrt(i_pair * i_pair + 1e-12));
        v_sat = (1 - high) * v_sat_low + high * v_sat_high;

        // Cross-coupled pair
        I(tank_p, vss) <+ 0.5 * i_pair * (1 - tanh(v_diff / v_sat));
        I(tank_n, vss) <+ 0.5 * i_pair * (1 + tanh(v_diff / v_sat));

        // Followers
        I(out_p, vss) <+ (V(out_p, vss) - V(vdd, vss) + v_shift - a_follow * V(tank_p, vdd)) / r_follow;
        I(out_n, vss) <+ (V(out_n, vss) - V(vdd, vss) + v_shift - a_follow * V(tank_n, vdd)) / r_follow;

        // Hybrid stage 1
        I(out_p, mid0) <+ V(out_p, mid0) / r_stage1;
        I(out_p, mid1) <+ V(out_p, mid1) / r_stage1;
        I(out_n, mid2) <+ V(out_n, mid2) / r_stage1;
        I(out_n, mid3) <+ V(out_n, mid3) / r_stage1;
        I(mid0, out_n) <+ c_stage1 * ddt(V(mid0, out_n));
        I(mid1, out_p) <+ c_stage1 * ddt(V(mid1, out_p));
        I(mid2, out_p) <+ c_stage1 * ddt(V(mid2, out_p));
        I(mid3, out_n) <+ c_stage1 * ddt(V(mid3, out_n));

        // Hybrid stage 2
        I(mid0, i_p) <+ V(mid0, i_p) / r_stage2;
        I(mid1, q_n) <+ V(mid1, q_n) / r_stage2;
        I(mid2, i_n) <+ V(mid2, i_n) / r_stage2;
        I(mid3, q_p) <+ V(mid3, q_p) / r_stage2;
        I(mid3, i_p) <+ c_stage2 * ddt(V(mid3, i_p));
        I(mid0, q_n) <+ c_stage2 * ddt(V(mid0, q_n));
        I(mid1, i_n) <+ c_stage2 * ddt(V(mid1, i_n));
        I(mid2, q_p) <+ c_stage2 * ddt(V(mid2, q_p));
    end
endmodule
