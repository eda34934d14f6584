// Flat wrapper for d_cosim: one input and one output vector, most significant bit first.
module sar_cosim (
    input  wire [10:0] inputs,
    output wire [22:0] outputs
);

    sar_ctrl controller (
        .clk(inputs[10]),
        .pd(inputs[9]),
        .comp(inputs[8]),
        .bits(inputs[7:0]),
        .data(outputs[22:15]),
        .valid(outputs[14]),
        .ready(outputs[13]),
        .sample(outputs[12]),
        .strobe_en(outputs[11]),
        .ptr(outputs[10:3]),
        .trim_amp(outputs[2]),
        .trim_drive(outputs[1]),
        .pol(outputs[0])
    );

endmodule
