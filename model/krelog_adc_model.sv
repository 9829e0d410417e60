// krelog analog real-number model

`timescale 1ns/1ps

module krelog_adc_model #(
    parameter real FOLLOWER_GAIN_ERROR = 0.0,
    parameter real FOLLOWER_OFFSET     = 0.0,
    parameter real DECISION_OFFSET     = 0.0,
    parameter real PEDESTAL            = 0.0,
    parameter real PEDESTAL_GAIN       = 0.0,
    parameter real LOAD_ERROR          = 0.0,
    parameter real HALF_STEP_ERROR     = 0.0,
    parameter real SWITCH_ERROR        = 0.0,
    parameter real DECISION_DELAY_NS   = 3.0,
    parameter real RESET_DELAY_NS      = 0.2
) (
    input  real        VIN,
    input  logic       CLK,
    input  logic       READY,
    input  logic       SMP,
    input  logic       LOAD,
    input  logic       FINA,
    input  logic       FINB,
    input  logic       COPYA,
    input  logic       COPYB,
    input  logic [7:0] BF,
    input  logic [6:0] ATA,
    input  logic [7:0] ATB,
    input  logic       LEN,
    output logic       DP,
    output logic       DN,
    output logic       Q,
    output real        VS,
    output real        VA,
    output real        VB,
    output int         errors
);

    // Capacitors in units
    localparam real UREF     = 0.8;
    localparam real CS       = 53.75;
    localparam real HALF_LSB = 0.5;
    real ratio [8] = '{1.0, 2.0, 4.0, 25.0 / 3.0, 18.0, 42.0, 117.0, 488.0};

    // Per-trial share errors, set by a bench before the first conversion
    real trial_gain_error [8] = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0};
    real trial_offset [8] = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0};

    // Follower error against its input level, set by a bench
    // Points are in rising level order and the error is held flat beyond the ends.
    localparam int FOLLOWER_POINTS_MAX = 16;
    real follower_level [FOLLOWER_POINTS_MAX];
    real follower_error [FOLLOWER_POINTS_MAX];
    int  follower_points = 0;

    function automatic real follower_table(input real level);
        if (follower_points == 0)
            return 0.0;
        if (level <= follower_level[0])
            return follower_error[0];
        for (int i = 1; i < follower_points; i++)
            if (level <= follower_level[i])
                return follower_error[i - 1] + (follower_error[i] - follower_error[i - 1])
                       * (level - follower_level[i - 1]) / (follower_level[i] - follower_level[i - 1]);
        return follower_error[follower_points - 1];
    endfunction

    function automatic real follower(input real level);
        return (1.0 + FOLLOWER_GAIN_ERROR) * level + FOLLOWER_OFFSET + follower_table(level);
    endfunction

    // Candidate node of the last charge share, 1 for A
    logic candidate_a;

    initial begin
        DP = 1'b0;
        DN = 1'b0;
        Q = 1'b0;
        VS = 0.0;
        VA = 0.0;
        VB = 0.0;
        errors = 0;
        candidate_a = 1'b0;
    end

    // Sampler
    always @(negedge SMP)
        VS = (1.0 + PEDESTAL_GAIN) * VIN + PEDESTAL;

    // Reference load
    // The half-unit element on A is empty while LOAD is high and shares with A when it ends.
    always @(posedge LOAD) begin
        VA = UREF + LOAD_ERROR;
        VB = UREF + LOAD_ERROR;
    end

    always @(negedge LOAD)
        VA = VA * CS / (CS + HALF_LSB) + HALF_STEP_ERROR;

    // Follower copy
    // The holder select is looked at 1 ps late because FINA/FINB move with DP/DN.
    always @(posedge COPYA) begin
        #0.001;
        if (!FINB || FINA) begin
            $display("model: COPYA at %0t without B alone as holder", $time);
            errors++;
        end
        VA = follower(VB);
    end

    always @(posedge COPYB) begin
        #0.001;
        if (!FINA || FINB) begin
            $display("model: COPYB at %0t without A alone as holder", $time);
            errors++;
        end
        VB = follower(VA);
    end

    // Charge share
    // Cr_k shares with the node its top plate is attached to when BF[k] releases.
    // A release by power-down is skipped, looked at 1 ps late so that READY has
    // settled in the same time step.
    logic [7:0] attach_a;
    assign attach_a = {1'b0, ATA};

    for (genvar k = 0; k < 8; k++) begin : share
        always @(negedge BF[k]) begin
            logic on_a, on_b;
            on_a = attach_a[k];
            on_b = ATB[k];
            #0.001;
            if (READY && on_a == on_b) begin
                $display("model: Cr_%0d attached to %s at %0t", k,
                         on_a ? "both" : "neither", $time);
                errors++;
            end else if (READY && on_a) begin
                VA = VA * CS / (CS + ratio[k]) * (1.0 + trial_gain_error[k]) + trial_offset[k] + SWITCH_ERROR;
                candidate_a = 1'b1;
            end else if (READY) begin
                VB = VB * CS / (CS + ratio[k]) * (1.0 + trial_gain_error[k]) + trial_offset[k] + SWITCH_ERROR;
                candidate_a = 1'b0;
            end
        end
    end

    // Comparator and latch
    // The latch fires on the rising edge while LEN is high, keeps the candidate
    // when the follower's copy of it stays above VS and returns DP/DN to zero on
    // the falling edge.
    logic keep_candidate;

    always @(posedge CLK) begin
        if (LEN) begin
            keep_candidate = follower(candidate_a ? VA : VB) > VS + DECISION_OFFSET;
            #(DECISION_DELAY_NS);
            Q = keep_candidate;
            DP = keep_candidate;
            DN = !keep_candidate;
        end
    end

    always @(negedge CLK) begin
        #(RESET_DELAY_NS);
        DP = 1'b0;
        DN = 1'b0;
    end

endmodule
