// krelog logic for ngspice d_cosim

`timescale 1ps/1ps

// The Icarus shim of d_cosim carries at most 32 bits on a port, so the outputs
// leave on two ports, read from the top bit of the first.
module krelog_logic_cosim (
    input  logic [12:0] inputs,
    output logic [31:0] outputs_high,
    output logic [28:0] outputs_low
);

    krelog_logic logic_top (
        .CLK(inputs[12]), .RST_N(inputs[11]), .PD(inputs[10]), .START(inputs[9]),
        .DP(inputs[8]), .DN(inputs[7]), .Q(inputs[6]), .TAPS(inputs[5:0]),
        .CODE(outputs_high[31:24]), .DONE(outputs_high[23]), .READY(outputs_high[22]), .GO(outputs_high[21]),
        .EN({outputs_high[20:0], outputs_low[28:2]}), .PUMP(outputs_low[1:0])
    );

endmodule
