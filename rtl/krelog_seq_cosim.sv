// krelog sequencer for ngspice d_cosim

`timescale 1ps/1ps

// The Icarus shim of d_cosim carries at most 32 bits on a port, so the outputs
// leave on two ports. The d_cosim output list runs through both from the top bit.
module krelog_seq_cosim (
    input  logic [6:0]  inputs,
    output logic [31:0] outputs_high,
    output logic [12:0] outputs_low
);

    logic [44:0] outputs;
    assign {outputs_high, outputs_low} = outputs;

    krelog_seq sequencer (
        .CLK   (inputs[6]),
        .RST_N (inputs[5]),
        .PD    (inputs[4]),
        .START (inputs[3]),
        .DP    (inputs[2]),
        .DN    (inputs[1]),
        .Q     (inputs[0]),
        .CODE  (outputs[44:37]),
        .DONE  (outputs[36]),
        .READY (outputs[35]),
        .SMP   (outputs[34]),
        .LOAD  (outputs[33]),
        .AZ    (outputs[32]),
        .OS    (outputs[31]),
        .FINV  (outputs[30]),
        .FINA  (outputs[29]),
        .FINB  (outputs[28]),
        .COPYA (outputs[27]),
        .COPYB (outputs[26]),
        .RSTA  (outputs[25]),
        .RSTB  (outputs[24]),
        .BF    (outputs[23:16]),
        .ATA   (outputs[15:9]),
        .ATB   (outputs[8:1]),
        .LEN   (outputs[0])
    );

endmodule
