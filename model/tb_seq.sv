// krelog sequencer testbench on the analog model

`timescale 1ns/1ps

module tb_seq;

    localparam real PERIOD    = 100.0;
    localparam real UREF      = 0.8;
    localparam real ALPHA     = 1.0182;
    localparam real NEAR_EDGE = 0.35;
    localparam int  SWEEP     = 241;

    // Stimulus
    logic CLK = 1'b0, clock_on = 1'b0;
    logic RST_N = 1'b0, PD = 1'b0, START = 1'b0;
    real  VIN = 0.3;

    always #(PERIOD / 2) if (clock_on) CLK = ~CLK;

    // Sequencer and model
    logic [7:0] CODE, BF, ATB;
    logic [6:0] ATA;
    logic DONE, READY, SMP, LOAD, AZ, OS, FINV, FINA, FINB, COPYA, COPYB;
    logic RSTA, RSTB, LEN, DP, DN, Q;
    real  VS, VA, VB;
    int   model_errors;

    krelog_seq dut (.*);

    krelog_adc_model model (
        .VIN, .CLK, .READY, .SMP, .LOAD, .FINA, .FINB, .COPYA, .COPYB, .BF,
        .ATA, .ATB, .LEN, .DP, .DN, .Q, .VS, .VA, .VB, .errors(model_errors)
    );

    logic [34:0] phases;
    assign phases = {SMP, LOAD, AZ, OS, FINV, FINA, FINB, COPYA, COPYB, RSTA, RSTB,
                     BF, ATA, ATB, LEN};

    int failures = 0;

    task automatic fail(input string what);
        failures++;
        if (failures <= 30)
            $display("FAIL at %0t ns: %s", $time, what);
    endtask

    // Ideal code law
    function automatic real law_n(input real level);
        return 256.0 + $ln(level / UREF) / $ln(ALPHA);
    endfunction

    function automatic int law_code(input real level);
        int code;
        code = int'($floor(law_n(level) + 0.5));
        return code < 0 ? 0 : (code > 255 ? 255 : code);
    endfunction

    // Code check against the law
    // The unit-rounded ratio array is off the law by up to 0.26 LSB, so one code
    // either way is accepted where N + 1/2 lies within NEAR_EDGE of an integer.
    real qerr_min = 1.0e9, qerr_max = -1.0e9, wake_max = 0.0;
    int  conversions = 0;

    task automatic check_code(input real level, input int code);
        int  ideal;
        real n, edge_distance;
        n = law_n(level);
        ideal = law_code(level);
        edge_distance = (n + 0.5) - $floor(n + 0.5 + 0.5);
        edge_distance = edge_distance < 0 ? -edge_distance : edge_distance;
        conversions++;
        if (level >= 0.008 && level < UREF) begin
            if (code - n < qerr_min) qerr_min = code - n;
            if (code - n > qerr_max) qerr_max = code - n;
        end
        if (code != ideal && !((code - ideal == 1 || ideal - code == 1) &&
                               edge_distance < NEAR_EDGE))
            fail($sformatf("%.6f V gave code %0d, law %0d (N = %.3f)", level, code, ideal, n));
    endtask

    // Reference sequence
    // ref_cycle follows the cycle table from READY and START alone.
    int   ref_cycle = 0;
    logic ref_keep [1:8];
    logic checking = 1'b0;

    always @(posedge CLK or posedge PD or negedge RST_N) begin
        if (PD || !RST_N)
            ref_cycle = 0;
        else if (ref_cycle == 0)
            ref_cycle = (READY && START) ? 1 : 0;
        else
            ref_cycle = (ref_cycle + 1) % 12;
    end

    function automatic logic [34:0] expected(input int c, input int part);
        logic smp, load, finv, fina, finb, copya, copyb, rsta, rstb, len;
        logic [7:0] bf, atb;
        logic [6:0] ata;
        logic holder_a [1:8];
        logic target_a [1:8];
        logic select_a;
        int   trial;

        holder_a[1] = 1'b1;
        for (int i = 1; i <= 8; i++) begin
            target_a[i] = !holder_a[i];
            if (i < 8)
                holder_a[i + 1] = ref_keep[i] ? target_a[i] : holder_a[i];
        end

        smp   = c <= 1 || (c == 2 && part < 2);
        load  = c <= 1;
        finv  = c <= 2;
        len   = (c == 3 && part == 2) || (c >= 4 && c <= 10) || (c == 11 && part < 2);
        {fina, finb, copya, copyb, rsta, rstb, bf} = '0;

        if (c == 3) begin
            fina  = part < 2;
            finb  = part == 2;
            copyb = part < 2;
            bf[7] = part < 2;
        end else if (c >= 4 && c <= 11) begin
            trial = c - 2;
            if (c == 11)
                select_a = target_a[8];
            else if (part == 0)
                select_a = target_a[trial - 1];
            else if (part == 1)
                select_a = holder_a[trial];
            else
                select_a = target_a[trial];
            fina = select_a;
            finb = !select_a;
            if (c <= 10 && part == 1) begin
                copya = target_a[trial];
                copyb = !target_a[trial];
                rsta  = target_a[trial];
                rstb  = !target_a[trial];
                bf[8 - trial] = 1'b1;
            end
        end

        ata = '0;
        atb = 8'h80;
        for (int i = 2; i <= 8; i++)
            if (c > i + 2 || (c == i + 2 && part >= 1)) begin
                if (target_a[i]) ata = 7'(1 << (8 - i));
                else             atb = 8'(1 << (8 - i));
            end

        return {smp, load, load, smp, finv, fina, finb, copya, copyb, rsta, rstb,
                bf, ata, atb, len};
    endfunction

    task automatic check_phases(input int part);
        logic [34:0] want;
        if (!checking || PD || !RST_N)
            return;
        want = expected(ref_cycle, part);
        if (phases !== want)
            fail($sformatf("c%0d part %0d phases %b, table %b", ref_cycle, part, phases, want));
    endtask

    // Table checks
    // Each cycle is looked at before the decision, after it and in the low half.
    always @(posedge CLK) begin
        if (checking && READY) begin
            #1 check_phases(0);
            #29;
            if (ref_cycle >= 4)
                ref_keep[ref_cycle - 3] = Q;
            check_phases(1);
        end
    end

    always @(negedge CLK) begin
        if (checking && READY) begin
            if (ref_cycle >= 4 && ref_keep[ref_cycle - 3] !== Q)
                fail("Q moved before the falling edge");
            #30 check_phases(2);
        end
    end

    // DONE monitor
    int    done_count = 0;
    realtime done_time = 0;
    logic [7:0] done_code;

    // CODE is read half a nanosecond after DONE so that a gate-level netlist can settle.
    always @(posedge DONE) begin
        done_time = $realtime;
        #0.5;
        done_code = CODE;
        done_count++;
        #(PERIOD + 0.5);
        if (DONE !== 1'b0)
            fail("DONE high for more than one cycle");
        if (checking && done_code !== ~{ref_keep[1], ref_keep[2], ref_keep[3], ref_keep[4],
                                        ref_keep[5], ref_keep[6], ref_keep[7], ref_keep[8]})
            fail($sformatf("CODE %0d does not invert the decisions", done_code));
    end

    // Waits bounded by cycle count
    task automatic wait_done(input int cycles, output logic seen);
        int count_before;
        count_before = done_count;
        seen = 1'b0;
        for (int i = 0; i < cycles && !seen; i++) begin
            @(posedge CLK);
            #1;
            seen = done_count != count_before;
        end
    endtask

    task automatic wait_ready(input int cycles);
        for (int i = 0; i < cycles && !READY; i++)
            @(posedge CLK);
        if (!READY)
            $fatal(1, "READY never rose");
    endtask

    // One conversion from idle
    task automatic convert(input real level);
        logic seen;
        VIN = level;
        @(negedge CLK);
        START = 1'b1;
        @(negedge CLK);
        START = 1'b0;
        wait_done(14, seen);
        if (!seen)
            fail($sformatf("no DONE for %.4f V", level));
        else
            check_code(level, done_code);
    endtask

    // Parked state
    task automatic check_parked(input string when);
        if (READY !== 1'b0)
            fail({"READY not low ", when});
        if (phases !== '0)
            fail($sformatf("phases %b not parked %s", phases, when));
    endtask

    // Power-down during a conversion
    task automatic power_down(input int cycle, input int stop_after, input real pulse_ns,
                              input real phase_ns, input real release_ns, input real level);
        int   dones;
        logic seen;
        real  released;

        VIN = level;
        @(posedge CLK);
        #1 START = 1'b1;
        while (ref_cycle != cycle) begin
            @(posedge CLK);
            #0.5;
        end
        #(phase_ns - (cycle == 0 ? 1.0 : 0.5));
        checking = 1'b0;
        dones = done_count;
        PD = 1'b1;
        #0.1 check_parked("at once");

        if (pulse_ns > 0) begin
            #(pulse_ns - 0.1);
        end else begin
            #(stop_after * PERIOD);
            clock_on = 1'b0;
            #(3 * PERIOD) check_parked("with the clock stopped");
            clock_on = 1'b1;
            #(2 * PERIOD + release_ns);
        end

        if (done_count != dones)
            fail("DONE for a voided conversion");
        PD = 1'b0;
        released = $realtime;
        wait_done(25, seen);
        if (!seen)
            fail("no conversion after power-down");
        else begin
            if (done_time - released > wake_max)
                wake_max = done_time - released;
            if (done_time - released > 19 * PERIOD)
                fail($sformatf("first conversion ended %.1f ns after release", done_time - released));
            check_code(level, done_code);
        end
        START = 1'b0;
        wait_done(14, seen);
        checking = 1'b1;
    endtask

    // Watchdog
    initial begin
        #10ms;
        $fatal(1, "testbench ran out of time");
    end

    real levels [14] = '{0.005, 0.008, 0.0115, 0.02, 0.033, 0.05, 0.08, 0.125, 0.2,
                         0.3, 0.45, 0.62, 0.8, 1.0};

    initial begin
        logic seen;
        int   dones, case_count;
        real  gap;

        // Reset and wake
        #(PERIOD * 2.3);
        clock_on = 1'b1;
        #(PERIOD * 2.1);
        RST_N = 1'b1;
        wait_ready(12);
        @(negedge CLK);
        checking = 1'b1;

        // Fixed levels
        foreach (levels[i])
            convert(levels[i]);

        // Idle with START low
        dones = done_count;
        repeat (30) @(posedge CLK);
        if (done_count != dones)
            fail("DONE while idle");

        // Back-to-back sweep for the half step
        @(negedge CLK);
        VIN = 0.008;
        START = 1'b1;
        wait_done(14, seen);
        for (int i = 0; i < SWEEP; i++) begin
            real level;
            level = 0.008 * (100.0 ** (real'(i) / (SWEEP - 1)));
            VIN = level;
            gap = done_time;
            wait_done(13, seen);
            if (!seen)
                fail("back-to-back conversion missing");
            else begin
                if (done_time - gap > 12 * PERIOD + 1.0 || done_time - gap < 12 * PERIOD - 1.0)
                    fail($sformatf("DONE %.1f ns after the last one", done_time - gap));
                check_code(level, done_code);
            end
        end
        @(negedge CLK);
        START = 1'b0;
        wait_done(14, seen);

        // Power-down in every cycle
        case_count = 0;
        for (int cycle = 0; cycle < 12; cycle++)
            for (int stop_after = 0; stop_after <= 2; stop_after++) begin
                power_down(cycle, stop_after, 0.0, 3 + (case_count * 37) % 94,
                           (case_count * 29) % 100, 0.2 + 0.05 * stop_after);
                case_count++;
            end

        // Short power-down pulse
        power_down(6, 0, 20.0, 41.0, 0.0, 0.15);

        // Reset during a conversion
        @(negedge CLK);
        START = 1'b1;
        repeat (5) @(posedge CLK);
        #12 RST_N = 1'b0;
        #0.1 check_parked("in reset");
        if (CODE !== 8'd0)
            fail("CODE not cleared by RST_N");
        START = 1'b0;
        #(PERIOD * 3) RST_N = 1'b1;
        wait_ready(12);

        // Half step
        // With the half-unit element the quantisation error straddles zero.
        if (qerr_min > -0.3 || qerr_min < -0.85 || qerr_max < 0.3 || qerr_max > 0.85)
            fail($sformatf("quantisation error %.3f to %.3f LSB is not centred", qerr_min, qerr_max));

        if (model_errors != 0)
            fail($sformatf("model saw %0d phase errors", model_errors));

        $display("conversions = %0d", conversions);
        $display("pd_cases = %0d", case_count + 1);
        $display("first_done_max_ns = %.1f", wake_max);
        $display("qerr_min_lsb = %.3f", qerr_min);
        $display("qerr_max_lsb = %.3f", qerr_max);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
