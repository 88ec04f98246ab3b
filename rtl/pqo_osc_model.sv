// Oscillator and divider model

`timescale 1ns / 1ps

module pqo_osc_model #(
    parameter int SEED = 1
) (
    input  logic [1:0] band,
    input  real        vtune,
    input  real        spread,
    input  logic       enable,
    input  logic       stop_after_first,
    output logic       div_clk
);

    // Band ends of the extracted circuit at typ_1p20V_27C with boost 1, from the channels bench
    localparam real VTUNE_LOW = 0.15;
    localparam real VTUNE_HIGH = 1.05;

    function automatic real band_low_hz(input logic [1:0] word);
        case (word)
            2'd0: return 1002.7e6;
            2'd1: return 953.1e6;
            2'd2: return 909.9e6;
            default: return 873.4e6;
        endcase
    endfunction

    function automatic real band_high_hz(input logic [1:0] word);
        case (word)
            2'd0: return 1223.9e6;
            2'd1: return 1142.3e6;
            2'd2: return 1072.2e6;
            default: return 1012.8e6;
        endcase
    endfunction

    // Tank frequency, linear in vtune between the band ends
    function automatic real tank_hz(input logic [1:0] word);
        real slope;
        slope = (band_high_hz(word) - band_low_hz(word)) / (VTUNE_HIGH - VTUNE_LOW);
        return spread * (band_low_hz(word) + slope * (vtune - VTUNE_LOW));
    endfunction

    // Divider output, two halvings of the tank
    function automatic real div_hz(input logic [1:0] word);
        return tank_hz(word) / 4.0;
    endfunction

    // Oscillator stop at the first band change, while stop_after_first is high
    logic halted = 1'b0;

    always @(band)
        if (stop_after_first)
            halted = 1'b1;

    always @(negedge stop_after_first)
        halted = 1'b0;

    logic running;
    assign running = enable && !halted;

    // Edges of div_clk at a random starting phase
    // Each edge is placed from the exact time of the one before, so the rounding to the
    // time step never accumulates over a long window.
    int unsigned seed;
    real next_edge_ns;

    function automatic real random_fraction();
        return real'($urandom % 1000000) / 1.0e6;
    endfunction

    initial begin
        seed = SEED;
        void'($value$plusargs("seed=%d", seed));
        void'($urandom(seed));
        div_clk = 1'b0;
        forever begin
            if (running !== 1'b1) begin
                wait (running === 1'b1);
                next_edge_ns = $realtime + random_fraction() * 1.0e9 / div_hz(band);
            end
            #(next_edge_ns - $realtime);
            if (running === 1'b1) begin
                div_clk = ~div_clk;
                next_edge_ns = next_edge_ns + 0.5e9 / div_hz(band);
            end
        end
    end

endmodule
