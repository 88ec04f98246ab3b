// Band-select search of the synthesizer mode

`timescale 1ns / 1ps

module pqo_bandsel (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        start,
    input  logic        channel,
    input  logic [2:0]  window,
    input  logic [15:0] target,
    input  logic        div_clk,
    output logic [1:0]  band,
    output logic        busy,
    output logic        done,
    output logic        fault
);

    localparam int SETTLE_CYCLES = 2;
    localparam int RETURN_WAIT = 16;

    typedef enum logic [2:0] {IDLE, SETTLE, COUNT, DRAIN, DECIDE} state_t;

    // Reset release synchronous to clk_ref
    logic reset_meta, reset_sync_n;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_sync_n <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_sync_n <= reset_meta;
        end

    // Count enable, from the clk_ref side
    logic count_enable;

    // div_clk side: enable synchroniser and counter, cleared by rst_n directly because div_clk
    // may be stopped during reset
    logic        enable_meta, enable_sync, enable_last;
    logic [15:0] counter;

    always_ff @(posedge div_clk or negedge rst_n)
        if (!rst_n) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
            enable_last <= 1'b0;
            counter <= '0;
        end else begin
            enable_meta <= count_enable;
            enable_sync <= enable_meta;
            enable_last <= enable_sync;
            if (enable_sync && !enable_last)
                counter <= 16'd1;
            else if (enable_sync && counter != 16'hffff)
                counter <= counter + 16'd1;
        end

    // Enable's return, back through two flip-flops
    logic return_meta, return_sync, return_last;

    always_ff @(posedge clk_ref or negedge reset_sync_n)
        if (!reset_sync_n) begin
            return_meta <= 1'b0;
            return_sync <= 1'b0;
            return_last <= 1'b0;
        end else begin
            return_meta <= enable_last;
            return_sync <= return_meta;
            return_last <= return_sync;
        end

    // Search state
    state_t      state;
    logic [1:0]  word, best_word;
    logic [15:0] best_distance, count;
    logic [10:0] cycles;
    logic        start_last, returned;

    logic [10:0] window_cycles;
    assign window_cycles = 11'd8 << window;

    // Distance from the target, with a counter at its top far from every target
    logic [15:0] distance;
    always_comb
        if (count == 16'hffff)
            distance = 16'hffff;
        else if (count >= target)
            distance = count - target;
        else
            distance = target - count;

    always_ff @(posedge clk_ref or negedge reset_sync_n)
        if (!reset_sync_n) begin
            state <= IDLE;
            word <= 2'd0;
            best_word <= 2'd0;
            best_distance <= 16'hffff;
            count <= '0;
            cycles <= '0;
            start_last <= 1'b1;
            returned <= 1'b0;
            count_enable <= 1'b0;
            band <= 2'd0;
            busy <= 1'b0;
            done <= 1'b0;
            fault <= 1'b0;
        end else begin
            start_last <= start;
            case (state)
                IDLE:
                    if (start && !start_last) begin
                        state <= SETTLE;
                        word <= 2'd0;
                        best_word <= 2'd0;
                        best_distance <= 16'hffff;
                        cycles <= '0;
                        band <= 2'd0;
                        busy <= 1'b1;
                        done <= 1'b0;
                        fault <= 1'b0;
                    end

                // Let the tank settle on the new word
                SETTLE:
                    if (cycles == SETTLE_CYCLES - 1) begin
                        state <= COUNT;
                        cycles <= '0;
                        returned <= 1'b0;
                        count_enable <= 1'b1;
                    end else
                        cycles <= cycles + 11'd1;

                // Hold the enable for exactly the window
                COUNT: begin
                    if (return_sync && !return_last)
                        returned <= 1'b1;
                    if (cycles == window_cycles - 11'd1) begin
                        state <= DRAIN;
                        cycles <= '0;
                        count_enable <= 1'b0;
                    end else
                        cycles <= cycles + 11'd1;
                end

                // Wait a bounded time for the return to fall; a window whose return never rose
                // or never fell counts as zero, so a stopped div_clk never hands over a stale count
                DRAIN: begin
                    if (return_sync && !return_last)
                        returned <= 1'b1;
                    if (returned && !return_sync) begin
                        state <= DECIDE;
                        count <= counter;
                    end else if (cycles == RETURN_WAIT - 1) begin
                        state <= DECIDE;
                        count <= '0;
                    end else
                        cycles <= cycles + 11'd1;
                end

                // Keep the nearest word, or end the search on a window far below the target
                DECIDE:
                    if ({1'b0, count} < ({1'b0, target} + 17'd1) >> 1) begin
                        state <= IDLE;
                        band <= 2'd0;
                        busy <= 1'b0;
                        fault <= 1'b1;
                    end else begin
                        if (distance < best_distance) begin
                            best_distance <= distance;
                            best_word <= word;
                        end
                        if (word == 2'd3) begin
                            state <= IDLE;
                            band <= (distance < best_distance) ? word : best_word;
                            busy <= 1'b0;
                            done <= 1'b1;
                        end else begin
                            state <= SETTLE;
                            word <= word + 2'd1;
                            band <= word + 2'd1;
                            cycles <= '0;
                        end
                    end

                default:
                    state <= IDLE;
            endcase
        end

endmodule
