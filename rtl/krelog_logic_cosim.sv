// krelog logic for ngspice d_cosim

`timescale 1ps/1ps

// The Icarus shim of d_cosim carries at most 32 bits on a port, so the outputs
// leave on two ports, read from the top bit of the first.
module krelog_logic_cosim (
    input  logic [13:0] inputs,
    output logic [31:0] outputs_high,
    output logic [29:0] outputs_low
);

    krelog_logic logic_top (
        .CLK(inputs[13]), .RST_N(inputs[12]), .PD(inputs[11]), .START(inputs[10]),
        .DP(inputs[9]), .DN(inputs[8]), .Q(inputs[7]), .TAPS(inputs[6:0]),
        .CODE(outputs_high[31:24]), .DONE(outputs_high[23]), .READY(outputs_high[22]), .GO(outputs_high[21]),
        .EN({outputs_high[20:0], outputs_low[29:2]}), .PUMP(outputs_low[1:0])
    );

endmodule
