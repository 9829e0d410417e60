// krelog model sweep testbench

`timescale 1ns/1ps
`include "model_params.svh"

module tb_model;

    localparam real PERIOD = 100.0;

    // Stimulus
    logic CLK = 1'b0, RST_N = 1'b0, PD = 1'b0, START = 1'b0;
    real  VIN = 0.8;

    always #(PERIOD / 2) CLK = ~CLK;

    // Sequencer and model
    logic [7:0] CODE, BF, ATB;
    logic [6:0] ATA;
    logic DONE, READY, SMP, LOAD, AZ, OS, FINV, FINA, FINB, COPYA, COPYB;
    logic RSTA, RSTB, LEN, DP, DN, Q;
    real  VS, VA, VB;
    int   model_errors;

    krelog_seq dut (.*);

    krelog_adc_model #(
        .FOLLOWER_GAIN_ERROR(`FOLLOWER_GAIN_ERROR),
        .FOLLOWER_OFFSET(`FOLLOWER_OFFSET),
        .DECISION_OFFSET(`DECISION_OFFSET),
        .PEDESTAL(`PEDESTAL),
        .PEDESTAL_GAIN(`PEDESTAL_GAIN),
        .LOAD_ERROR(`LOAD_ERROR),
        .HALF_STEP_ERROR(`HALF_STEP_ERROR)
    ) model (
        .VIN, .CLK, .READY, .SMP, .LOAD, .FINA, .FINB, .COPYA, .COPYB, .BF,
        .ATA, .ATB, .LEN, .DP, .DN, .Q, .VS, .VA, .VB, .errors(model_errors)
    );

    // Conversion of one level from idle
    task automatic convert(input real level, output int code);
        VIN = level;
        @(negedge CLK);
        START = 1'b1;
        @(negedge CLK);
        START = 1'b0;
        code = -1;
        for (int i = 0; i < 14 && code < 0; i++) begin
            @(posedge CLK);
            #1;
            if (DONE)
                code = CODE;
        end
    endtask

    string levels_file;
    int    file, count, code, missing = 0;
    real   level;

    initial begin
        `SET_TRIAL_ERRORS
        `SET_FOLLOWER_TABLE

        // Levels from the file named by +levels
        if (!$value$plusargs("levels=%s", levels_file))
            $fatal(1, "no +levels=FILE");
        file = $fopen(levels_file, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", levels_file);

        // Reset and wake
        #(PERIOD * 3) RST_N = 1'b1;
        for (int i = 0; i < 20 && !READY; i++)
            @(posedge CLK);
        if (!READY)
            $fatal(1, "READY never rose");

        // Convert every level
        count = 0;
        while ($fscanf(file, "%f", level) == 1) begin
            convert(level, code);
            if (code < 0)
                missing++;
            $display("conversion %.12e %0d", level, code);
            count++;
        end
        $fclose(file);

        $display("model_conversions = %0d", count);
        $display("model_missing = %0d", missing);
        $display("model_phase_errors = %0d", model_errors);
        $finish;
    end

endmodule
