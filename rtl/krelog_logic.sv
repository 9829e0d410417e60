// krelog sequencer and phase decoder

`timescale 1ns/1ps

module krelog_logic (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        PD,
    input  logic        START,
    input  logic        DP,
    input  logic        DN,
    input  logic        Q,
    input  logic [5:0]  TAPS,
    output logic [7:0]  CODE,
    output logic        DONE,
    output logic        READY,
    output logic        GO,
    output logic [47:0] EN,
    output logic [1:0]  PUMP
);

    logic       smp, load, az, os, finv, fina, finb, copya, copyb, rsta, rstb, len;
    logic [7:0] bf, atb;
    logic [6:0] ata;

    krelog_seq sequencer (
        .CLK(CLK), .RST_N(RST_N), .PD(PD), .START(START), .DP(DP), .DN(DN), .Q(Q),
        .CODE(CODE), .DONE(DONE), .READY(READY),
        .SMP(smp), .LOAD(load), .AZ(az), .OS(os), .FINV(finv), .FINA(fina), .FINB(finb),
        .COPYA(copya), .COPYB(copyb), .RSTA(rsta), .RSTB(rstb),
        .BF(bf), .ATA(ata), .ATB(atb), .LEN(len)
    );

    // Tap order, top bit first: D3 D5_B D6 D7_B D8 D9_B
    krelog_phases decoder (
        .CLK(CLK), .PARK(PD | ~RST_N),
        .D3(TAPS[5]), .D5_B(TAPS[4]), .D6(TAPS[3]), .D7_B(TAPS[2]), .D8(TAPS[1]), .D9_B(TAPS[0]),
        .SMP(smp), .LOAD(load), .AZ(az), .OS(os), .FINV(finv), .FINA(fina), .FINB(finb),
        .COPYA(copya), .COPYB(copyb), .RSTA(rsta), .RSTB(rstb),
        .BF(bf), .ATA(ata), .ATB(atb), .LEN(len),
        .GO(GO),
        .EN_LOAD(EN[47]), .EN_HV(EN[46]), .EN_CWA(EN[45]), .EN_CWB(EN[44]), .EN_CMA(EN[43]), .EN_CMB(EN[42]),
        .EN_FA(EN[41]), .EN_FB(EN[40]), .EN_FV(EN[39]),
        .EN_TB(EN[38:31]), .EN_TA(EN[30:24]), .EN_BF(EN[23:16]),
        .EN_SAMP(EN[15]), .EN_BOT(EN[14]), .EN_AZ(EN[13]), .EN_OS(EN[12]),
        .EN_HS_B(EN[11]), .EN_RA_B(EN[10]), .EN_RB_B(EN[9]), .EN_BS_B(EN[8:1]),
        .LATCH_B(EN[0]), .PUMP_P(PUMP[1]), .PUMP_N(PUMP[0])
    );

endmodule
