// krelog switch phase decoder

`timescale 1ns/1ps

module krelog_phases (
    input  logic       CLK,
    input  logic       PARK,
    // delay taps of the drivers: K after the rising edge, N after the falling edge, G after GO rises
    input  logic       K1,
    input  logic       K2,
    input  logic       N2,
    input  logic       N5,
    input  logic       N6,
    input  logic       N7,
    input  logic       N8,
    input  logic       N9,
    input  logic       N13,
    input  logic       G3,
    input  logic       G5,
    input  logic       G7,
    input  logic       G8,
    // sequencer phases
    input  logic       SMP,
    input  logic       LOAD,
    input  logic       AZ,
    input  logic       OS,
    input  logic       FINV,
    input  logic       FINA,
    input  logic       FINB,
    input  logic       COPYA,
    input  logic       COPYB,
    input  logic       RSTA,
    input  logic       RSTB,
    input  logic       RSTFH,
    input  logic       RSTFL,
    input  logic [7:0] BF,
    input  logic [6:0] ATA,
    input  logic [7:0] ATB,
    input  logic       LEN,
    // starts of the delay lines and switch enables, high = closed
    output logic       KGO,
    output logic       NGO,
    output logic       GO,
    output logic       EN_LOAD,
    output logic       EN_HV,
    output logic       EN_HS,
    output logic       EN_RA,
    output logic       EN_RB,
    output logic       EN_RF,
    output logic       EN_CWA,
    output logic       EN_CWB,
    output logic       EN_CMA,
    output logic       EN_CMB,
    output logic       EN_FA,
    output logic       EN_FB,
    output logic       EN_FV,
    output logic [7:0] EN_TB,
    output logic [6:0] EN_TA,
    output logic [7:0] EN_BF,
    output logic [7:0] EN_BS,
    output logic       EN_SAMP,
    output logic       EN_BOT,
    output logic       EN_AZ,
    output logic       EN_OS,
    output logic       EN_LATCH,
    output logic       EN_PUMP_P,
    output logic       EN_PUMP_N
);

    // Values before the last edge
    logic       load_before, cr7_wait;
    logic       smp_before, copya_before, copyb_before;
    logic [7:0] bf_before;
    logic [2:0] fin_high, fin_low;

    always_ff @(posedge CLK or posedge PARK) begin
        if (PARK) begin
            load_before <= 1'b0;
            cr7_wait    <= 1'b0;
            fin_high    <= '0;
        end else begin
            load_before <= LOAD;
            cr7_wait    <= LOAD | (cr7_wait & ~bf_before[7]);
            fin_high    <= {FINV, FINA, FINB};
        end
    end

    always_ff @(negedge CLK or posedge PARK) begin
        if (PARK) begin
            smp_before   <= 1'b0;
            copya_before <= 1'b0;
            copyb_before <= 1'b0;
            bf_before    <= '0;
            fin_low      <= '0;
        end else begin
            smp_before   <= SMP;
            copya_before <= COPYA;
            copyb_before <= COPYB;
            bf_before    <= BF;
            fin_low      <= {FINV, FINA, FINB};
        end
    end

    // Delay line starts
    // The lines run only in the cycles that use them, because every tap edge costs
    // simulation time: K around the load edges of cycles 0 to 2, N in the low halves
    // of the sampling cycle and the trials.
    assign KGO = CLK & FINV;
    assign NGO = ~CLK & (RSTFL | (smp_before & ~SMP));

    // Copy start
    // GO rises with the copy of every trial, at the edge for trial 1 and at the
    // decision for the others; the drivers delay it into G3 to G8.
    assign GO = COPYA | COPYB;

    // Load and half step: load closes first and opens first
    assign EN_LOAD = LOAD;
    assign EN_HV   = (LOAD & ~(~load_before & CLK & ~K2)) | (load_before & ~LOAD & CLK & ~K1);
    assign EN_HS   = ~LOAD & ~(load_before & CLK & ~K2);

    // Resets: target for 7 ns after GO, follower output 9 to 13 ns after the falling edge
    // The output is reset only once the follower input has settled on the target.
    // A follower forced off its operating point no longer bootstraps its input
    // pair, and an input switch closing then shares the pair's gate charge with
    // the held node.
    assign EN_RA = RSTA & ~G7;
    assign EN_RB = RSTB & ~G7;
    assign EN_RF = RSTFL & N9 & ~N13;

    // Copy: wide switch opens at the falling edge, last switch 6 ns later
    // The 6 ns let the wide switch's channel charge drain through the last switch.
    assign EN_CWA = COPYA & G8;
    assign EN_CWB = COPYB & G8;
    assign EN_CMA = (COPYA & G8) | (copya_before & ~CLK & ~N6);
    assign EN_CMB = (COPYB & G8) | (copyb_before & ~CLK & ~N6);

    // Ratio capacitor bottom plates: on F during the copy, released 7 ns and grounded 8 ns after the edge
    // Cr_128 floats from the load until trial 1 grounds it.
    logic [7:0] bottom_busy;

    assign EN_BF = (BF & {8{G8}}) | (bf_before & {8{~CLK & ~N7}});
    assign bottom_busy = (BF & {8{G7}}) | (bf_before & {8{~CLK & ~N8}});
    assign EN_BS = ~(bottom_busy | {LOAD | (cr7_wait & ~bf_before[7]), 7'b0});

    // Top plates change only while their node is reset or loaded
    assign EN_TA = ATA;
    assign EN_TB = ATB;

    // Follower input: after a decision the old switch opens at 3 ns and the new one
    // closes at 5 ns; at the falling edge they wait for the last copy switch
    // and move at 7 and 8 ns
    logic [2:0] fin_now, fin_before, fin_enable;
    logic       tap_open, tap_close;

    assign fin_now    = {FINV, FINA, FINB};
    assign fin_before = CLK ? fin_high : fin_low;
    assign tap_open   = CLK ? G3 : N7;
    assign tap_close  = CLK ? G5 : N8;

    always_comb begin
        for (int i = 0; i < 3; i++)
            fin_enable[i] = fin_now[i] ? (fin_before[i] | tap_close) : (fin_before[i] & ~tap_open);
    end

    assign {EN_FV, EN_FA, EN_FB} = fin_enable;

    // Sampler: bottom plate opens at the falling edge, input 2 ns later, bottom plate back at 5 ns
    assign EN_SAMP = SMP | (smp_before & ~CLK & ~N2);
    assign EN_BOT  = ~(smp_before & ~SMP & ~CLK & ~N5);

    // Follower auto-zero and preamp offset storage
    assign EN_AZ = AZ;
    assign EN_OS = OS;

    // Latch clock and pump phases
    assign EN_LATCH  = CLK & LEN;
    assign EN_PUMP_P = ~PARK & CLK & K1;
    assign EN_PUMP_N = ~PARK & ~CLK & ~K1;

endmodule
