// Band-select logic inside ngspice

`timescale 1ns / 1ps

// d_cosim maps the first net of each bracket list to the top bit of the vector
module pqo_bandsel_cosim (
    input  logic [24:0] inputs,
    output logic [5:0]  outputs
);

    pqo_bandsel logic_block (
        .clk_ref(inputs[0]),
        .rst_n(inputs[1]),
        .start(inputs[2]),
        .channel(inputs[3]),
        .low_power(inputs[4]),
        .window(inputs[7:5]),
        .target(inputs[23:8]),
        .div_clk(inputs[24]),
        .band(outputs[1:0]),
        .boost(outputs[2]),
        .busy(outputs[3]),
        .done(outputs[4]),
        .fault(outputs[5])
    );

    // Report each window for the bench: its word, the enable's edges and the count it kept
    realtime enable_rise;
    realtime enable_fall;

    always @(posedge logic_block.count_enable) enable_rise = $realtime;
    always @(negedge logic_block.count_enable) enable_fall = $realtime;

    always @(posedge inputs[0])
        if (logic_block.state == logic_block.DECIDE)
            $display("window word %0d start_ns %.3f stop_ns %.3f count %0d target %0d",
                     logic_block.word, enable_rise, enable_fall, logic_block.count, inputs[23:8]);

endmodule
