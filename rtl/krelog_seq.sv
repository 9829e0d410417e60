// krelog conversion sequencer

`timescale 1ns/1ps

module krelog_seq (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       PD,
    input  logic       START,
    input  logic       DP,
    input  logic       DN,
    input  logic       Q,
    output logic [7:0] CODE,
    output logic       DONE,
    output logic       READY,
    output logic       SMP,
    output logic       LOAD,
    output logic       AZ,
    output logic       OS,
    output logic       FINV,
    output logic       FINA,
    output logic       FINB,
    output logic       COPYA,
    output logic       COPYB,
    output logic       RSTA,
    output logic       RSTB,
    output logic [7:0] BF,
    output logic [6:0] ATA,
    output logic [7:0] ATB,
    output logic       LEN
);

    // Park request
    // PD and RST_N clear every state register and latch without a clock edge.
    logic park;
    assign park = PD | ~RST_N;

    // Wake-up synchroniser and wait
    logic       sync_first, awake, ready_q;
    logic [1:0] wait_count;

    always_ff @(posedge CLK or posedge park) begin
        if (park) begin
            sync_first <= 1'b0;
            awake      <= 1'b0;
        end else begin
            sync_first <= 1'b1;
            awake      <= sync_first;
        end
    end

    always_ff @(posedge CLK or posedge park) begin
        if (park) begin
            wait_count <= '0;
            ready_q    <= 1'b0;
        end else if (awake && !ready_q) begin
            wait_count <= wait_count + 2'd1;
            ready_q    <= (wait_count == 2'd3);
        end
    end

    assign READY = ready_q;

    // Cycle counter
    // Cycle 0 doubles as the idle state, left when START is seen with READY high.
    logic [3:0] cycle, cycle_next;

    always_comb begin
        if (!awake)
            cycle_next = 4'd0;
        else if (cycle == 4'd0)
            cycle_next = (ready_q && START) ? 4'd1 : 4'd0;
        else if (cycle == 4'd11)
            cycle_next = 4'd0;
        else
            cycle_next = cycle + 4'd1;
    end

    always_ff @(posedge CLK or posedge park) begin
        if (park)
            cycle <= 4'd0;
        else
            cycle <= cycle_next;
    end

    // Trial target and decisions
    // target_a is the side that receives the candidate, taken from Q at each falling edge.
    logic       target_a, target_a_next;
    logic [7:0] keep;

    always_comb begin
        target_a_next = target_a;
        if (cycle == 4'd3)
            target_a_next = 1'b0;
        else if (cycle >= 4'd4 && cycle <= 4'd10 && Q)
            target_a_next = ~target_a;
    end

    always_ff @(negedge CLK or posedge park) begin
        if (park) begin
            target_a <= 1'b0;
            keep     <= '0;
        end else begin
            target_a <= target_a_next;
            for (int i = 0; i < 8; i++)
                if (cycle == 4'(11 - i))
                    keep[i] <= Q;
        end
    end

    // Full-cycle phases
    // The steering selects are registers of their own, so that a live output is
    // a plain AND-OR of DP and DN with inputs that only move while both are low.
    logic       load_q, az_q, finv_q, trial_q, done_q;
    logic       keep_to_a, keep_to_b, discard_to_a, discard_to_b;
    logic [6:0] trial_cap;
    logic       trial_next;

    assign trial_next = cycle_next >= 4'd4 && cycle_next <= 4'd10;

    always_ff @(posedge CLK or posedge park) begin
        if (park) begin
            load_q        <= 1'b0;
            az_q          <= 1'b0;
            finv_q        <= 1'b0;
            trial_q       <= 1'b0;
            trial_cap     <= '0;
            keep_to_a     <= 1'b0;
            keep_to_b     <= 1'b0;
            discard_to_a  <= 1'b0;
            discard_to_b  <= 1'b0;
            done_q        <= 1'b0;
        end else begin
            load_q        <= awake && cycle_next <= 4'd1;
            az_q          <= awake && cycle_next <= 4'd1;
            finv_q        <= awake && cycle_next <= 4'd2;
            trial_q       <= trial_next;
            for (int k = 0; k < 7; k++)
                trial_cap[k] <= cycle_next == 4'(10 - k);
            keep_to_a     <= trial_next && !target_a;
            keep_to_b     <= trial_next && target_a;
            discard_to_a  <= trial_next && target_a;
            discard_to_b  <= trial_next && !target_a;
            done_q        <= cycle == 4'd11;
        end
    end

    assign LOAD = load_q;
    assign AZ   = az_q;
    assign FINV = finv_q;
    assign DONE = done_q;

    // Result register
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            CODE <= '0;
        else if (awake && cycle == 4'd11)
            CODE <= ~keep;
    end

    // Latch enable
    logic len_q;

    always_ff @(negedge CLK or posedge park) begin
        if (park)
            len_q <= 1'b0;
        else
            len_q <= cycle >= 4'd3 && cycle <= 4'd10;
    end

    assign LEN = len_q;

    // Half-cycle phases
    // Each output is the XOR of a rising-edge and a falling-edge flop, and only
    // one of them changes at a time, so the output cannot glitch.
    localparam int HALF_SMP   = 0;
    localparam int HALF_OS    = 1;
    localparam int HALF_FINA  = 2;
    localparam int HALF_FINB  = 3;
    localparam int HALF_COPYB = 4;
    localparam int HALF_BF7   = 5;
    localparam int HALVES     = 6;

    logic [HALVES-1:0] high_half, low_half, rise_q, fall_q, half;
    logic              holding;

    assign holding = cycle_next >= 4'd4 && cycle_next <= 4'd11;

    always_comb begin
        high_half             = '0;
        high_half[HALF_SMP]   = awake && cycle_next <= 4'd2;
        high_half[HALF_OS]    = awake && cycle_next <= 4'd2;
        high_half[HALF_FINA]  = cycle_next == 4'd3 || (holding && target_a);
        high_half[HALF_FINB]  = holding && !target_a;
        high_half[HALF_COPYB] = cycle_next == 4'd3;
        high_half[HALF_BF7]   = cycle_next == 4'd3;
    end

    always_comb begin
        low_half             = '0;
        low_half[HALF_SMP]   = awake && cycle <= 4'd1;
        low_half[HALF_OS]    = awake && cycle <= 4'd1;
        low_half[HALF_FINA]  = cycle >= 4'd3 && target_a_next;
        low_half[HALF_FINB]  = cycle >= 4'd3 && !target_a_next;
    end

    always_ff @(posedge CLK or posedge park) begin
        if (park)
            rise_q <= '0;
        else
            rise_q <= high_half ^ fall_q;
    end

    always_ff @(negedge CLK or posedge park) begin
        if (park)
            fall_q <= '0;
        else
            fall_q <= low_half ^ rise_q;
    end

    assign half = rise_q ^ fall_q;
    assign SMP  = half[HALF_SMP];
    assign OS   = half[HALF_OS];

    // Live decision steering
    // The decision of trial i-1 picks the holder and target of trial i in the
    // same high half.
    logic resolved, steer_a, steer_b, discard;

    assign resolved = trial_q & (DP | DN);
    assign discard  = trial_q & DN;
    assign steer_a  = (DP & keep_to_a) | (DN & discard_to_a);
    assign steer_b  = (DP & keep_to_b) | (DN & discard_to_b);

    assign FINA  = half[HALF_FINA] ^ discard;
    assign FINB  = half[HALF_FINB] ^ discard;
    assign COPYA = steer_a;
    assign COPYB = half[HALF_COPYB] | steer_b;
    assign RSTA  = steer_a;
    assign RSTB  = steer_b;
    assign BF    = {half[HALF_BF7], trial_cap & {7{DP | DN}}};

    // Ratio capacitor attachment
    // The latches follow the live steering in the high half and close on the
    // falling edge, so the bit set by a decision holds across the end of DP/DN.
    // The held copy is taken from Q, which stays valid over that edge.
    logic [6:0] held_a, held_b, next_a, next_b, attach_a, attach_b;
    logic       held_b7, next_b7, attach_b7, from_q_a, from_q_b;

    assign from_q_a = Q ? keep_to_a : discard_to_a;
    assign from_q_b = Q ? keep_to_b : discard_to_b;

    always_comb begin
        next_a  = steer_a ? trial_cap : (held_a & {7{~load_q}});
        next_b  = steer_b ? trial_cap : (held_b & {7{~load_q}});
        next_b7 = load_q | (held_b7 & ~steer_b);
    end

    always_ff @(negedge CLK or posedge park) begin
        if (park) begin
            held_a  <= '0;
            held_b  <= '0;
            held_b7 <= 1'b0;
        end else begin
            held_a  <= from_q_a ? trial_cap : (held_a & {7{~load_q}});
            held_b  <= from_q_b ? trial_cap : (held_b & {7{~load_q}});
            held_b7 <= load_q | (held_b7 & ~from_q_b);
        end
    end

    always_latch begin
        if (park) begin
            attach_a  = '0;
            attach_b  = '0;
            attach_b7 = 1'b0;
        end else if (CLK) begin
            attach_a  = next_a;
            attach_b  = next_b;
            attach_b7 = next_b7;
        end
    end

    assign ATA = attach_a;
    assign ATB = {attach_b7, attach_b};

endmodule
