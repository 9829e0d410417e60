// krelog sequencer and phase decoder

`timescale 1ns/1ps

module krelog_logic (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       PD,
    input  logic       START,
    input  logic       DP,
    input  logic       DN,
    input  logic       Q,
    input  logic [12:0] TAPS,
    output logic [7:0] CODE,
    output logic       DONE,
    output logic       READY,
    output logic       KGO,
    output logic       NGO,
    output logic       GO,
    output logic [50:0] EN
);

    logic       smp, load, az, os, finv, fina, finb, copya, copyb, rsta, rstb, rstfh, rstfl, len;
    logic [7:0] bf, atb;
    logic [6:0] ata;

    krelog_seq sequencer (
        .CLK(CLK), .RST_N(RST_N), .PD(PD), .START(START), .DP(DP), .DN(DN), .Q(Q),
        .CODE(CODE), .DONE(DONE), .READY(READY),
        .SMP(smp), .LOAD(load), .AZ(az), .OS(os), .FINV(finv), .FINA(fina), .FINB(finb),
        .COPYA(copya), .COPYB(copyb), .RSTA(rsta), .RSTB(rstb), .RSTFH(rstfh), .RSTFL(rstfl),
        .BF(bf), .ATA(ata), .ATB(atb), .LEN(len)
    );

    // Tap order, top bit first: K1 K2 N2 N5 N6 N7 N8 N9 N13 G3 G5 G7 G8
    krelog_phases decoder (
        .CLK(CLK), .PARK(PD | ~RST_N),
        .K1(TAPS[12]), .K2(TAPS[11]), .N2(TAPS[10]), .N5(TAPS[9]), .N6(TAPS[8]), .N7(TAPS[7]), .N8(TAPS[6]),
        .N9(TAPS[5]), .N13(TAPS[4]),
        .G3(TAPS[3]), .G5(TAPS[2]), .G7(TAPS[1]), .G8(TAPS[0]),
        .SMP(smp), .LOAD(load), .AZ(az), .OS(os), .FINV(finv), .FINA(fina), .FINB(finb),
        .COPYA(copya), .COPYB(copyb), .RSTA(rsta), .RSTB(rstb), .RSTFH(rstfh), .RSTFL(rstfl),
        .BF(bf), .ATA(ata), .ATB(atb), .LEN(len),
        .KGO(KGO), .NGO(NGO), .GO(GO),
        .EN_LOAD(EN[50]), .EN_HV(EN[49]), .EN_HS(EN[48]), .EN_RA(EN[47]), .EN_RB(EN[46]), .EN_RF(EN[45]),
        .EN_CWA(EN[44]), .EN_CWB(EN[43]), .EN_CMA(EN[42]), .EN_CMB(EN[41]),
        .EN_FA(EN[40]), .EN_FB(EN[39]), .EN_FV(EN[38]),
        .EN_TB(EN[37:30]), .EN_TA(EN[29:23]), .EN_BF(EN[22:15]), .EN_BS(EN[14:7]),
        .EN_SAMP(EN[6]), .EN_BOT(EN[5]), .EN_AZ(EN[4]), .EN_OS(EN[3]), .EN_LATCH(EN[2]),
        .EN_PUMP_P(EN[1]), .EN_PUMP_N(EN[0])
    );

endmodule
