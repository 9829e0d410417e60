// krelog logic for ngspice d_cosim

`timescale 1ps/1ps

// The Icarus shim of d_cosim carries at most 32 bits on a port, so the outputs
// leave on two ports of 32, read from the top bit of the first.
module krelog_logic_cosim (
    input  logic [19:0] inputs,
    output logic [31:0] outputs_high,
    output logic [31:0] outputs_low
);

    krelog_logic logic_top (
        .CLK(inputs[19]), .RST_N(inputs[18]), .PD(inputs[17]), .START(inputs[16]),
        .DP(inputs[15]), .DN(inputs[14]), .Q(inputs[13]), .TAPS(inputs[12:0]),
        .CODE(outputs_high[31:24]), .DONE(outputs_high[23]), .READY(outputs_high[22]),
        .KGO(outputs_high[21]), .NGO(outputs_high[20]), .GO(outputs_high[19]),
        .EN({outputs_high[18:0], outputs_low})
    );

endmodule
