// Band-select logic reset test

`timescale 1ns / 1ps

module pqo_bandsel_reset_tb;

    localparam real REF_PERIOD_NS = 25.0;
    localparam real DIV_PERIOD_NS = 3.587;
    localparam int INSTANCES = 3;
    localparam int OUTPUTS = 4;

    logic        clk_ref = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic        channel = 1'b1;
    logic [2:0]  window = 3'd3;
    logic [15:0] target = 16'd436;
    logic        div_running = 1'b0;

    // div_clk stopped low, stopped high, and running from an arbitrary phase
    logic [INSTANCES-1:0] div_clk;
    assign div_clk[0] = 1'b0;
    assign div_clk[1] = 1'b1;

    initial begin
        div_running = 1'b0;
        #1.234;
        forever #(DIV_PERIOD_NS / 2.0) div_running = ~div_running;
    end

    assign div_clk[2] = div_running;

    always #(REF_PERIOD_NS / 2.0) clk_ref = ~clk_ref;

    logic [1:0] band [INSTANCES];
    logic       busy [INSTANCES];
    logic       done [INSTANCES];
    logic       fault [INSTANCES];

    for (genvar index = 0; index < INSTANCES; index++) begin : instance_
        pqo_bandsel dut (
            .clk_ref(clk_ref),
            .rst_n(rst_n),
            .start(start),
            .channel(channel),
            .window(window),
            .target(target),
            .div_clk(div_clk[index]),
            .band(band[index]),
            .busy(busy[index]),
            .done(done[index]),
            .fault(fault[index])
        );
    end

    // Unknown outputs, by output over every instance
    bit checking = 1'b0;
    bit unknown [OUTPUTS];
    int unknown_before_reset = 0;

    // Flags in the order band, busy, done, fault
    // Each output is copied to a variable first, because $isunknown in Icarus misreads
    // some concatenations.
    function automatic logic [OUTPUTS-1:0] unknown_now(input int index);
        logic [1:0] band_value;
        logic       busy_value, done_value, fault_value;
        band_value = band[index];
        busy_value = busy[index];
        done_value = done[index];
        fault_value = fault[index];
        return {$isunknown(fault_value), $isunknown(done_value), $isunknown(busy_value),
                $isunknown(band_value)};
    endfunction

    function automatic void sample(input string when);
        logic [OUTPUTS-1:0] flags;
        for (int index = 0; index < INSTANCES; index++) begin
            flags = unknown_now(index);
            for (int output_index = 0; output_index < OUTPUTS; output_index++)
                if (flags[output_index] && !unknown[output_index]) begin
                    unknown[output_index] = 1'b1;
                    $display("unknown output %0d of instance %0d at %0.3f ns, %s", output_index, index,
                             $realtime, when);
                end
        end
    endfunction

    // Samples on both reference edges, every div_clk edge and every output change
    always @(clk_ref or div_running)
        if (checking)
            #0.001 sample("clock edge");

    for (genvar index = 0; index < INSTANCES; index++) begin : watch
        always @(band[index] or busy[index] or done[index] or fault[index])
            if (checking)
                #0.001 sample("output change");
    end

    initial begin
        string names [OUTPUTS];
        int count;
        real fall_ns;
        names = '{"band", "busy", "done", "fault"};

        // Clocks run with the flip-flops unknown, then rst_n falls between edges
        $display("reset test: clocks running, rst_n high, flip-flops unknown");
        repeat (3) @(posedge clk_ref);
        #7.3;
        for (int index = 0; index < INSTANCES; index++)
            unknown_before_reset += $countones(unknown_now(index));
        $display("reset test: rst_n falls at %0.3f ns", $realtime);
        rst_n = 1'b0;
        fall_ns = $realtime;

        // Known within two reference cycles, and through the release
        #(2.0 * REF_PERIOD_NS);
        checking = 1'b1;
        sample("two reference cycles after rst_n fell");
        repeat (6) @(posedge clk_ref);
        #11.1 rst_n = 1'b1;
        $display("reset test: rst_n rises at %0.3f ns", $realtime);
        repeat (20) @(posedge clk_ref);
        #1 sample("end");
        checking = 1'b0;

        count = 0;
        foreach (names[output_index])
            if (unknown[output_index]) begin
                $display("unknown %s", names[output_index]);
                count++;
            end
        $display("unknown_before_reset = %0d", unknown_before_reset);
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
