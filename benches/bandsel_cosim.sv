// Band-select logic inside ngspice

`timescale 1ns / 1ps

// d_cosim maps the first net of each bracket list to the top bit of the vector
module pqo_bandsel_cosim (
    input  logic [23:0] inputs,
    output logic [4:0]  outputs
);

    pqo_bandsel logic_block (
        .clk_ref(inputs[0]),
        .rst_n(inputs[1]),
        .start(inputs[2]),
        .channel(inputs[3]),
        .window(inputs[6:4]),
        .target(inputs[22:7]),
        .div_clk(inputs[23]),
        .band(outputs[1:0]),
        .busy(outputs[2]),
        .done(outputs[3]),
        .fault(outputs[4])
    );

    // Report each window for the bench: its word, the enable's edges and the count it kept
    realtime enable_rise;
    realtime enable_fall;

    always @(posedge logic_block.count_enable) enable_rise = $realtime;
    always @(negedge logic_block.count_enable) enable_fall = $realtime;

    always @(posedge inputs[0])
        if (logic_block.state == logic_block.DECIDE)
            $display("window word %0d start_ns %.3f stop_ns %.3f count %0d target %0d",
                     logic_block.word, enable_rise, enable_fall, logic_block.count, inputs[22:7]);

endmodule
