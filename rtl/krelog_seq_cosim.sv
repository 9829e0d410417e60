// krelog sequencer for ngspice d_cosim

`timescale 1ps/1ps

// The Icarus shim of d_cosim carries at most 32 bits on a port, so the outputs
// leave on two ports. The d_cosim output list runs through both from the top bit.
module krelog_seq_cosim (
    input  logic [6:0]  inputs,
    output logic [31:0] outputs_high,
    output logic [14:0] outputs_low
);

    logic [46:0] outputs;
    assign {outputs_high, outputs_low} = outputs;

    krelog_seq sequencer (
        .CLK   (inputs[6]),
        .RST_N (inputs[5]),
        .PD    (inputs[4]),
        .START (inputs[3]),
        .DP    (inputs[2]),
        .DN    (inputs[1]),
        .Q     (inputs[0]),
        .CODE  (outputs[46:39]),
        .DONE  (outputs[38]),
        .READY (outputs[37]),
        .SMP   (outputs[36]),
        .LOAD  (outputs[35]),
        .AZ    (outputs[34]),
        .OS    (outputs[33]),
        .FINV  (outputs[32]),
        .FINA  (outputs[31]),
        .FINB  (outputs[30]),
        .COPYA (outputs[29]),
        .COPYB (outputs[28]),
        .RSTA  (outputs[27]),
        .RSTB  (outputs[26]),
        .RSTFH (outputs[25]),
        .RSTFL (outputs[24]),
        .BF    (outputs[23:16]),
        .ATA   (outputs[15:9]),
        .ATB   (outputs[8:1]),
        .LEN   (outputs[0])
    );

endmodule
