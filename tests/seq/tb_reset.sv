// krelog sequencer reset test

`timescale 1ns/1ps

module tb_reset;

    logic CLK = 1'b0, RST_N, PD = 1'b0, START = 1'b1;
    logic DP = 1'b0, DN = 1'b0, Q = 1'b0;
    logic [7:0] CODE, BF, ATB;
    logic [6:0] ATA;
    logic DONE, READY, SMP, LOAD, AZ, OS, FINV, FINA, FINB, COPYA, COPYB;
    logic RSTA, RSTB, LEN;

    krelog_seq dut (.*);

    logic [44:0] outputs;
    assign outputs = {CODE, DONE, READY, SMP, LOAD, AZ, OS, FINV, FINA, FINB, COPYA, COPYB,
                      RSTA, RSTB, BF, ATA, ATB, LEN};

    always #50 CLK = ~CLK;

    int unknown = 0, checks = 0;

    // Count unknown output bits
    task automatic look(input string when);
        int count;
        count = 0;
        foreach (outputs[i])
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                count++;
        checks++;
        unknown += count;
        $display("%s: %0d unknown, outputs %b", when, count, outputs);
    endtask

    initial begin
        // Assert reset with an edge
        #0.5 RST_N = 1'b0;
        #1 look("in reset");

        // Release between edges, look just after the next edge
        #232.5 RST_N = 1'b1;
        @(posedge CLK);
        #0.5 look("first edge after release");
        #1 look("1.5 ns after that edge");

        // Power-down with the clock running, then stopped
        repeat (9) @(posedge CLK);
        #10 look("running, 10 cycles after release");
        #10 PD = 1'b1;
        #0.1 look("at power-down");
        #400 look("400 ns into power-down");

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
