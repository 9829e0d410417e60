// krelog switch phase decoder

`timescale 1ns/1ps

module krelog_phases (
    input  logic       CLK,
    input  logic       PARK,
    // taps of the drivers' delay line, every second one inverted
    input  logic       D3,
    input  logic       D5_B,
    input  logic       D6,
    input  logic       D7_B,
    input  logic       D8,
    input  logic       D9_B,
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
    input  logic [7:0] BF,
    input  logic [6:0] ATA,
    input  logic [7:0] ATB,
    input  logic       LEN,
    // start of the delay line
    output logic       GO,
    // transmission gate enables, high = closed
    output logic       EN_LOAD,
    output logic       EN_HV,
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
    output logic       EN_SAMP,
    output logic       EN_BOT,
    output logic       EN_AZ,
    output logic       EN_OS,
    // NMOS switch enables and the latch clock, low = closed
    output logic       EN_HS_B,
    output logic       EN_RA_B,
    output logic       EN_RB_B,
    output logic [7:0] EN_BS_B,
    output logic       LATCH_B,
    // negative rail pump phases
    output logic       PUMP_P,
    output logic       PUMP_N
);

    // Follower input selection as the sequencer asks for it
    // The input stays on VS through cycle 2 and moves to A only as trial 1 begins.
    // A move in the low half of cycle 2 swung F while the sampler's bottom plate was
    // still open, so the preamp's kickback on VS was sampled with it.
    logic [2:0] fin_seq;

    assign fin_seq = {FINV, FINA, FINB};

    // Values before the last edge
    logic       load_before, cr7_wait;
    logic       smp_before, copya_before, copyb_before, len_before;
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
            fin_high    <= fin_seq;
        end
    end

    always_ff @(negedge CLK or posedge PARK) begin
        if (PARK) begin
            smp_before   <= 1'b0;
            len_before   <= 1'b0;
            copya_before <= 1'b0;
            copyb_before <= 1'b0;
            bf_before    <= '0;
            fin_low      <= '0;
        end else begin
            smp_before   <= SMP;
            len_before   <= LEN;
            copya_before <= COPYA;
            copyb_before <= COPYB;
            bf_before    <= BF;
            fin_low      <= fin_seq;
        end
    end

    // Delay line
    // One line times both halves of a cycle. GO starts it with the clock in cycles 0
    // to 2 and with the copy in the trials, so its taps count from the decision in
    // the high half. GO falls with the copy enables at the falling edge, and the
    // taps then return one by one and count the low half. A tap is high while the
    // line is out, so it has passed in the high half and returned in the low half.
    logic d3, d5, d6, d7, d8, d9;

    assign GO  = COPYA | COPYB | (CLK & FINV);
    assign d3  = D3;
    assign d5  = ~D5_B;
    assign d6  = D6;
    assign d7  = ~D7_B;
    assign d8  = D8;
    assign d9  = ~D9_B;

    // Load and half step: load closes first and opens first
    // In the first load cycle the load waits for d3, so the top plates that the
    // clear attached have opened before VREF reaches the storage nodes.
    assign EN_LOAD = LOAD & (load_before | ~CLK | d3);
    assign EN_HV   = (LOAD & ~(~load_before & CLK & ~d5)) | (load_before & ~LOAD & CLK & ~d3);
    assign EN_HS_B = LOAD | (load_before & CLK & ~d5);

    // Resets: target from 5 to 8 ns after GO, both storage nodes while parked and
    // in the low half of cycle 11
    // After a discard the follower input leaves the target at 3 ns, so the target
    // is reset only once the input switch has opened: a reset under the input
    // pulled the follower input to ground, and its 8 fF then took about 3 mV
    // from a 0.8 V holder at every discard.
    // In the low half of cycle 11, after the last decision, both storage nodes are
    // reset with every ratio capacitor attached and its bottom plate on VSSA, as while
    // parked, so each conversion starts from the same empty array. Without it a ratio
    // capacitor carried its last candidate into the next conversion, and near 0.8 V at
    // ss_cold the copy of its trial then ended with a charge that depended on the
    // conversion before.
    logic resetting, clearing;

    assign resetting = RSTA | RSTB;
    assign clearing  = len_before & ~LEN & ~CLK;
    assign EN_RA_B   = ~((RSTA & d5 & ~d8) | PARK | clearing);
    assign EN_RB_B   = ~((RSTB & d5 & ~d8) | PARK | clearing);

    // Copy: closes at 8 ns, or at 9 ns, 1 ns after the reset, when a target is reset; the
    // wide switch opens with the decision's end, the last switch 6 ns later
    // The 6 ns let the wide switch's channel charge drain through the last switch.
    // Trial 1 resets no target, so its copy keeps the earlier start.
    logic copy_tap, free_tap;

    assign copy_tap = resetting ? d9 : d8;
    assign free_tap = resetting ? d8 : d7;
    assign EN_CWA   = COPYA & copy_tap;
    assign EN_CWB   = COPYB & copy_tap;
    assign EN_CMA   = (COPYA & copy_tap) | (copya_before & ~CLK & d6);
    assign EN_CMB   = (COPYB & copy_tap) | (copyb_before & ~CLK & d6);

    // Ratio capacitor bottom plates: in the high half released from VSSA as the
    // reset ends and put on F with the copy; in the low half released at 7 ns and
    // grounded at 8 ns
    // Cr_128 floats from the load until trial 1 grounds it.
    logic [7:0] bottom_busy;

    assign EN_BF       = ((BF & {8{copy_tap}}) | (bf_before & {8{~CLK & d7}})) & ~{8{clearing}};
    assign bottom_busy = (BF & {8{free_tap}}) | (bf_before & {8{~CLK & d8}});
    assign EN_BS_B     = (bottom_busy | {LOAD | (cr7_wait & ~bf_before[7]), 7'b0}) & ~{8{clearing}};

    // Top plates change only while their node is reset or loaded
    // The sequencer moves its attachment at the decision, while the follower input
    // may still sit on the target, so the change is held until the reset starts
    // at 5 ns. While parked every ratio capacitor is attached and both storage
    // nodes are reset, so no plate floats with an unknown charge into the first
    // load. The load's plate short drains a charge left on Cr_128, but only near
    // VREF, where it is slowest.
    logic [6:0] top_a;
    logic [7:0] top_b;

    // The clear empties the latch too, so the last trial's attachments do not
    // return when the clear ends at the rising edge.
    always_latch begin
        if (PARK | clearing) begin
            top_a = '0;
            top_b = '0;
        end else if (CLK & d5) begin
            top_a = ATA;
            top_b = ATB;
        end
    end

    assign EN_TA = top_a | {7{PARK | clearing}};
    assign EN_TB = top_b | {8{PARK | clearing}};

    // Follower input: in the high half the old switch opens at 3 ns and the new one
    // closes at 5 ns; in the low half they wait for the last copy switch and move
    // at 7 and 8 ns
    logic [2:0] fin_now, fin_before, fin_enable;
    logic       tap_open, tap_close;

    assign fin_now    = fin_seq;
    assign fin_before = CLK ? fin_high : fin_low;
    assign tap_open   = CLK ? d3 : ~d7;
    assign tap_close  = CLK ? d5 : ~d8;

    always_comb begin
        for (int i = 0; i < 3; i++)
            fin_enable[i] = fin_now[i] ? (fin_before[i] | tap_close) : (fin_before[i] & ~tap_open);
    end

    assign {EN_FV, EN_FA, EN_FB} = fin_enable;

    // Sampler: bottom plate opens at the falling edge, input 3 ns later, bottom plate back at 6 ns
    assign EN_SAMP = SMP | (smp_before & ~CLK & d3);
    assign EN_BOT  = ~(smp_before & ~SMP & ~CLK & d6);

    // Follower auto-zero and preamp offset storage
    assign EN_AZ = AZ;
    assign EN_OS = OS;

    // Latch clock
    assign LATCH_B = ~(CLK & LEN);

    // Pump phases: one toggle at every rising edge while awake, from the clock and
    // not from the gated delay line, so the rail is pumped in every cycle. The pump
    // delays its own transfer into the early high half, away from the copy-switch
    // openings at the falling edge.
    logic pump_toggle;

    always_ff @(posedge CLK or posedge PARK) begin
        if (PARK)
            pump_toggle <= 1'b0;
        else
            pump_toggle <= ~pump_toggle;
    end

    assign PUMP_P = pump_toggle;
    assign PUMP_N = ~pump_toggle;

endmodule
