// Self-checking bench of cauxo_search around an envelope model of the crystal.

`timescale 1ns / 1ps

module cauxo_search_tb;

    localparam real CLOCK_NS = 1000.0;
    localparam real THRESHOLD_MV = 345.0;
    localparam int TIMEOUT_CLOCKS = 16384;
    localparam int MONITOR_LOST_CLOCKS = 1024;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic       above;
    logic [1:0] dwell = 2'd0;
    logic       bypass = 1'b0;
    logic       warm = 1'b0;
    logic [4:0] start_code = 5'd0;
    logic       start_fine = 1'b0;
    logic [4:0] code;
    logic       fine;
    logic       done;
    logic       weak_crystal;

    cauxo_search dut (
        .clk          (clk),
        .rst_n        (rst_n),
        .en           (en),
        .above        (above),
        .dwell        (dwell),
        .bypass       (bypass),
        .warm         (warm),
        .start_code   (start_code),
        .start_fine   (start_fine),
        .code         (code),
        .fine         (fine),
        .done         (done),
        .weak_crystal (weak_crystal)
    );

    always #(CLOCK_NS / 2.0) clk = ~clk;

    // The settling count is set from an analog run, so it is read from the search
    int bypass_settle_clocks;
    initial bypass_settle_clocks = dut.BYPASS_SETTLE_CLOCKS;

    // Crystal model
    //
    // The amplitude settles towards gain times the tail current with a time
    // constant of tau clocks. It is updated on the falling edge, so `above`
    // moves half a clock away from the edges that sample it. Like the detector,
    // `above` rises only past the threshold plus its hysteresis and falls at the
    // threshold.

    real gain_mv_per_ua = 0.0;
    real tau_clocks = 1.0;
    real amplitude_mv = 0.0;
    bit  crystal_present = 1'b0;
    bit  force_above = 1'b0;
    bit  force_low = 1'b0;
    real hysteresis_mv = 0.0;

    function automatic real tail_ua(logic [4:0] tail_code, logic tail_fine);
        return tail_fine ? 2.5 * real'(tail_code) : 10.0 * real'(tail_code);
    endfunction

    always @(negedge clk) begin
        if (crystal_present)
            amplitude_mv += (gain_mv_per_ua * tail_ua(code, fine) - amplitude_mv)
                            * (1.0 - $exp(-1.0 / tau_clocks));
        else
            amplitude_mv = 0.0;
        above <= !force_low && (force_above || amplitude_mv > THRESHOLD_MV + (above ? 0.0 : hysteresis_mv));
    end

    initial above = 1'b0;

    // Checks

    string case_name = "start";
    int failures = 0;

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL %s: %s", case_name, message);
        end
    endtask

    function automatic int dwell_clocks(logic [1:0] setting);
        return 8 << (3 * setting);
    endfunction

    function automatic string code_name(logic [4:0] tail_code, logic tail_fine);
        string range = "coarse";

        if (tail_fine)
            range = "fine";
        return $sformatf("%s %0d", range, tail_code);
    endfunction

    // Outputs move only with the clock, or with reset asserted
    realtime last_edge_time = 0.0;
    always @(posedge clk) last_edge_time = $realtime;
    always @(code or fine or done or weak_crystal)
        if (rst_n && $realtime != last_edge_time)
            check(1'b0, $sformatf("outputs moved at %0t ns, away from a clock edge", $realtime));

    // The gated clock stays still while en is low
    int gated_edges_off = 0;
    always @(posedge dut.search_clk)
        if (!en)
            gated_edges_off++;

    // Reference model
    //
    // The rules of the search written out clock by clock from the same samples of
    // `above`. The search's outputs must match it after every clock edge, and the
    // first difference in a case counts as one failure.

    typedef enum {
        MODEL_START,
        MODEL_WAIT,
        MODEL_SETTLE,
        MODEL_JUMPED,
        MODEL_RISING,
        MODEL_FALLING,
        MODEL_WATCH,
        MODEL_STOPPED
    } model_phase_t;

    model_phase_t model_phase;
    int           model_clocks;
    bit           model_meta;
    bit           model_sync;
    bit           model_warm;
    logic [4:0]   model_warm_code;
    logic         model_warm_fine;
    int           model_lows;
    bit           model_settled;
    logic [4:0]   model_code;
    logic         model_fine;
    logic         model_done;
    logic         model_weak;
    bit           model_differs;

    function automatic bit cold_only(logic [4:0] start, logic start_in_fine);
        return start_in_fine ? start == 5'd0 || start > 5'd29 : start < 5'd8;
    endfunction

    task automatic model_reset;
        model_phase = MODEL_START;
        model_clocks = 0;
        model_meta = 1'b0;
        model_sync = 1'b0;
        model_warm = 1'b0;
        model_lows = 0;
        model_settled = 1'b0;
        {model_code, model_fine, model_done, model_weak} = {5'd31, 1'b0, 1'b0, 1'b0};
    endtask

    task automatic model_end_walk;
        model_done = 1'b1;
        model_lows = 0;
        model_settled = 1'b0;
        model_phase = MODEL_WATCH;
    endtask

    task automatic model_step_up;
        if (model_code < 5'd31) begin
            model_code++;
            model_phase = MODEL_RISING;
        end else if (model_fine) begin
            {model_code, model_fine} = {5'd8, 1'b0};
            model_phase = MODEL_RISING;
        end else begin
            model_warm = 1'b0;
            model_clocks = 0;
            model_phase = MODEL_WAIT;
        end
    endtask

    task automatic model_clock(input bit sampled_above);
        bit seen;
        bit sample_due;

        seen = model_sync;
        model_sync = model_meta;
        model_meta = sampled_above;
        model_clocks++;
        sample_due = model_clocks % dwell_clocks(dwell) == 0;

        case (model_phase)
            MODEL_START: begin
                model_warm = warm;
                {model_warm_code, model_warm_fine} = {start_code, start_fine};
                if (bypass) begin
                    model_code = 5'd0;
                    model_phase = MODEL_SETTLE;
                end else begin
                    model_phase = MODEL_WAIT;
                end
            end

            MODEL_SETTLE:
                if (model_clocks == bypass_settle_clocks) begin
                    model_done = 1'b1;
                    model_phase = MODEL_STOPPED;
                end

            MODEL_WAIT:
                if (seen) begin
                    model_clocks = 0;
                    if (model_warm && !cold_only(model_warm_code, model_warm_fine)) begin
                        model_code = model_warm_code == 5'd31 ? 5'd31 : model_warm_code + 5'd1;
                        model_fine = model_warm_fine;
                        model_phase = MODEL_JUMPED;
                    end else begin
                        model_phase = MODEL_FALLING;
                    end
                end else if (model_clocks == TIMEOUT_CLOCKS) begin
                    model_weak = 1'b1;
                    model_phase = MODEL_STOPPED;
                end else if (model_clocks == MONITOR_LOST_CLOCKS) begin
                    model_done = 1'b0;
                end

            MODEL_JUMPED, MODEL_FALLING:
                if (sample_due) begin
                    if (seen) begin
                        model_phase = MODEL_FALLING;
                        if (!model_fine && model_code == 5'd7)
                            {model_code, model_fine} = {5'd28, 1'b1};
                        else if (model_code == 5'd1)
                            model_end_walk();
                        else
                            model_code--;
                    end else if (model_phase == MODEL_FALLING) begin
                        if (model_code < 5'd31)
                            model_code++;
                        model_end_walk();
                    end else begin
                        model_step_up();
                    end
                end

            MODEL_RISING:
                if (sample_due) begin
                    if (seen)
                        model_end_walk();
                    else
                        model_step_up();
                end

            // The first low sample after a walk steps up once more, out of the hysteresis
            MODEL_WATCH:
                if (sample_due) begin
                    if (!seen && !model_settled && !(model_code == 5'd31 && !model_fine)) begin
                        if (model_code < 5'd31)
                            model_code++;
                        else
                            {model_code, model_fine} = {5'd8, 1'b0};
                    end else begin
                        model_lows = seen ? 0 : model_lows + 1;
                    end
                    model_settled = 1'b1;
                    if (model_lows == 2) begin
                        model_warm = 1'b1;
                        {model_warm_code, model_warm_fine} = {model_code, model_fine};
                        {model_code, model_fine} = {5'd31, 1'b0};
                        model_clocks = 0;
                        model_phase = MODEL_WAIT;
                    end
                end

            default: ;
        endcase
    endtask

    // Every clock: the cycle count, the first `above`, and the model against the search
    int cycle;
    int first_above;

    initial forever begin
        logic sampled_above, sampled_reset;

        @(posedge clk);
        sampled_above = above;
        sampled_reset = rst_n;
        #1;
        if (!sampled_reset || !rst_n) begin
            cycle = 0;
            first_above = -1;
            model_reset();
        end else begin
            cycle++;
            if (first_above < 0 && sampled_above)
                first_above = cycle;
            model_clock(sampled_above);
        end

        if ({code, fine, done, weak_crystal} !== {model_code, model_fine, model_done, model_weak}
            && !model_differs) begin
            model_differs = 1'b1;
            check(1'b0, $sformatf("cycle %0d: %s, done %0d, weak_crystal %0d; the rules give %s, done %0d, weak_crystal %0d",
                                  cycle, code_name(code, fine), done, weak_crystal,
                                  code_name(model_code, model_fine), model_done, model_weak));
        end
    end

    // Case runner
    //
    // The integrator ties rst_n to en, so the bench drives both together.

    task automatic power(input bit on);
        rst_n = on;
        en = on;
    endtask

    // After the monitor's check of the same edge
    task automatic next_clock;
        @(posedge clk);
        #2;
    endtask

    // Named once reset is applied, so the previous case's last edge keeps its own name
    task automatic begin_case(input string name);
        case_name = name;
        model_differs = 1'b0;
    endtask

    task automatic start_search(input string name, input real gain, input real tau,
                                input logic [1:0] setting, input bit present,
                                input bit warm_start = 1'b0, input logic [4:0] warm_code = 5'd0,
                                input bit warm_fine = 1'b0, input bit bypass_mode = 1'b0);
        @(negedge clk);
        power(1'b0);
        begin_case(name);
        gain_mv_per_ua = gain;
        tau_clocks = tau;
        dwell = setting;
        crystal_present = present;
        force_above = 1'b0;
        force_low = 1'b0;
        amplitude_mv = 0.0;
        bypass = bypass_mode;
        warm = warm_start;
        start_code = warm_code;
        start_fine = warm_fine;
        repeat (3) @(negedge clk);
        check(code == 5'd31 && !fine && !done && !weak_crystal, "outputs not at their reset values");
        power(1'b1);
    endtask

    task automatic finish_search(input int limit, input logic [4:0] want_code, input bit want_fine,
                                 input bit want_done, input bit want_weak);
        int waited = 0;

        while (!done && !weak_crystal && waited < limit) begin
            @(posedge clk);
            waited++;
        end
        #1;
        check(code == want_code && fine == want_fine && done == want_done && weak_crystal == want_weak,
              $sformatf("ended at %s, done %0d, weak_crystal %0d; expected %s, done %0d, weak_crystal %0d",
                        code_name(code, fine), done, weak_crystal,
                        code_name(want_code, want_fine), want_done, want_weak));

        // Nothing moves afterwards while the amplitude stays up or is forced up
        force_above = 1'b1;
        repeat (3 * dwell_clocks(dwell)) @(posedge clk);
        force_above = 1'b0;
        repeat (3 * dwell_clocks(dwell)) @(posedge clk);
        #1;
        check(code == want_code && fine == want_fine && done == want_done && weak_crystal == want_weak,
              "outputs moved after the search had ended");
    endtask

    // Clocks from the first `above` after reset to the end of the walk, in dwells
    task automatic check_walk_dwells(input int want);
        int took = cycle - first_above - 2;

        check(first_above > 0 && took == want * dwell_clocks(dwell),
              $sformatf("the walk took %0d clocks after the first above, not %0d dwells of %0d",
                        took, want, dwell_clocks(dwell)));
    endtask

    task automatic wait_done(input int limit);
        int waited = 0;

        while (!done && !weak_crystal && waited < limit) begin
            next_clock();
            waited++;
        end
    endtask

    // A fine start code must pass fine 31 on into coarse 8
    bit passed_into_coarse;
    logic [4:0] previous_code;
    logic previous_fine;

    always @(posedge clk) begin
        #1;
        if (previous_fine && previous_code == 5'd31 && !fine && code == 5'd8)
            passed_into_coarse = 1'b1;
        {previous_code, previous_fine} = {code, fine};
    end

    // Done must hold through a restart while the crystal still swings
    bit done_fell;
    always @(negedge done) if (rst_n) done_fell = 1'b1;

    int code_moves = 0;
    always @(code or fine) if (rst_n) code_moves++;

    // Longest walk: 24 coarse and 28 fine steps of the longest dwell
    localparam int WALK_LIMIT = 60 * 4096;

    initial begin
        int restart_cycle;
        int gated_before;
        int moves_before;
        int waited;

        // Normal crystal. 4 mV/uA puts coarse 9 at 360 mV and coarse 8 at
        // 320 mV, so the walk stops at 9.
        start_search("normal", 4.0, 1.0, 2'd0, 1'b1);
        finish_search(WALK_LIMIT, 5'd9, 1'b0, 1'b1, 1'b0);

        // Slow envelopes, each with a dwell of at least four time constants
        start_search("slow dwell 64", 4.0, 12.0, 2'd1, 1'b1);
        finish_search(WALK_LIMIT, 5'd9, 1'b0, 1'b1, 1'b0);
        start_search("slow dwell 512", 4.0, 100.0, 2'd2, 1'b1);
        finish_search(WALK_LIMIT, 5'd9, 1'b0, 1'b1, 1'b0);
        start_search("slow dwell 4096", 4.0, 1000.0, 2'd3, 1'b1);
        finish_search(WALK_LIMIT, 5'd9, 1'b0, 1'b1, 1'b0);

        // No crystal, and one too lossy to reach the threshold at full drive
        start_search("no crystal", 4.0, 1.0, 2'd0, 1'b0);
        repeat (TIMEOUT_CLOCKS - 1) @(posedge clk);
        #1;
        check(!weak_crystal, "weak_crystal set before the timeout");
        finish_search(2, 5'd31, 1'b0, 1'b0, 1'b1);
        start_search("lossy crystal", 1.0, 1.0, 2'd0, 1'b1);
        finish_search(TIMEOUT_CLOCKS + 10, 5'd31, 1'b0, 1'b0, 1'b1);

        // Low-resistance crystal. At 20 mV/uA fine 7 gives 350 mV and fine 6
        // gives 300 mV.
        start_search("fine range", 20.0, 1.0, 2'd0, 1'b1);
        finish_search(WALK_LIMIT, 5'd7, 1'b1, 1'b1, 1'b0);

        // At 5 mV/uA coarse 7 and fine 28 give 350 mV and fine 27 gives
        // 337.5 mV, so the walk must come back to the first fine code.
        start_search("fine boundary", 5.0, 1.0, 2'd0, 1'b1);
        finish_search(WALK_LIMIT, 5'd28, 1'b1, 1'b1, 1'b0);

        // So strong that fine 1 (500 mV) is still above
        start_search("strong crystal", 200.0, 1.0, 2'd0, 1'b1);
        finish_search(WALK_LIMIT, 5'd1, 1'b1, 1'b1, 1'b0);

        // Reset in the middle of a walk clears at once and starts again
        start_search("reset mid-walk", 4.0, 1.0, 2'd0, 1'b1);
        wait (code == 5'd20);
        #(CLOCK_NS / 4.0);
        power(1'b0);
        #1;
        check(code == 5'd31 && !fine && !done && !weak_crystal, "reset did not clear the outputs at once");
        repeat (2) @(negedge clk);
        power(1'b1);
        finish_search(WALK_LIMIT, 5'd9, 1'b0, 1'b1, 1'b0);

        // A new reset after done restarts with the crystal still swinging
        @(negedge clk);
        power(1'b0);
        begin_case("restart after done");
        gain_mv_per_ua = 20.0;
        @(negedge clk);
        power(1'b1);
        finish_search(WALK_LIMIT, 5'd7, 1'b1, 1'b1, 1'b0);

        // Bypass holds code 0 whatever `above` does, and sets done after the count
        start_search("bypass", 4.0, 1.0, 2'd0, 1'b1, 1'b0, 5'd0, 1'b0, 1'b1);
        repeat (2) next_clock();
        check(code == 5'd0 && !fine, "bypass did not move to code 0");
        force_above = 1'b1;
        repeat (bypass_settle_clocks - 3) next_clock();
        check(!done && code == 5'd0 && !fine, "done before the settling count, or the code moved");
        next_clock();
        check(done && cycle == bypass_settle_clocks,
              $sformatf("done %0d at cycle %0d, expected at cycle %0d", done, cycle, bypass_settle_clocks));
        force_above = 1'b0;
        repeat (TIMEOUT_CLOCKS) next_clock();
        check(!weak_crystal, "weak_crystal set in bypass");
        finish_search(2, 5'd0, 1'b0, 1'b1, 1'b0);

        // bypass comes before a warm start
        start_search("bypass with warm", 4.0, 1.0, 2'd0, 1'b1, 1'b1, 5'd12, 1'b0, 1'b1);
        wait_done(bypass_settle_clocks + 10);
        check(cycle == bypass_settle_clocks, $sformatf("done at cycle %0d", cycle));
        finish_search(2, 5'd0, 1'b0, 1'b1, 1'b0);

        // en low in mid-walk stops the clock and clears the search, then a new walk
        start_search("en low mid-walk", 4.0, 1.0, 2'd0, 1'b1);
        wait (code == 5'd20);
        @(negedge clk);
        power(1'b0);
        crystal_present = 1'b0;
        gated_before = gated_edges_off;
        #1;
        check(code == 5'd31 && !fine && !done && !weak_crystal, "en low did not clear the outputs at once");
        repeat (20) @(negedge clk);
        check(gated_edges_off == gated_before,
              $sformatf("%0d edges of the search clock with en low", gated_edges_off - gated_before));
        crystal_present = 1'b1;
        power(1'b1);
        finish_search(WALK_LIMIT, 5'd9, 1'b0, 1'b1, 1'b0);

        // en low in the monitor, then a new calibration for a crystal that changed
        start_search("en low in monitor", 4.0, 1.0, 2'd0, 1'b1);
        wait_done(WALK_LIMIT);
        repeat (5 * dwell_clocks(dwell)) next_clock();
        check(done && code == 5'd9, "not at coarse 9 with done before en fell");
        @(negedge clk);
        power(1'b0);
        crystal_present = 1'b0;
        gated_before = gated_edges_off;
        #1;
        check(code == 5'd31 && !fine && !done && !weak_crystal, "en low did not clear the outputs at once");
        repeat (20) @(negedge clk);
        check(gated_edges_off == gated_before,
              $sformatf("%0d edges of the search clock with en low", gated_edges_off - gated_before));
        gain_mv_per_ua = 3.0;
        crystal_present = 1'b1;
        power(1'b1);
        finish_search(WALK_LIMIT, 5'd12, 1'b0, 1'b1, 1'b0);

        // Warm starts at the code that a cold walk finds end in three dwells
        // (start + 1, start, start - 1, back up to start)
        start_search("warm coarse 9", 4.0, 1.0, 2'd0, 1'b1, 1'b1, 5'd9, 1'b0);
        wait_done(WALK_LIMIT);
        check_walk_dwells(3);
        finish_search(2, 5'd9, 1'b0, 1'b1, 1'b0);
        start_search("warm coarse 9 dwell 4096", 4.0, 1000.0, 2'd3, 1'b1, 1'b1, 5'd9, 1'b0);
        wait_done(WALK_LIMIT);
        check_walk_dwells(3);
        finish_search(2, 5'd9, 1'b0, 1'b1, 1'b0);
        start_search("warm fine 7", 20.0, 1.0, 2'd0, 1'b1, 1'b1, 5'd7, 1'b1);
        wait_done(WALK_LIMIT);
        check_walk_dwells(3);
        finish_search(2, 5'd7, 1'b1, 1'b1, 1'b0);
        start_search("warm fine 28", 5.0, 1.0, 2'd0, 1'b1, 1'b1, 5'd28, 1'b1);
        wait_done(WALK_LIMIT);
        check_walk_dwells(3);
        finish_search(2, 5'd28, 1'b1, 1'b1, 1'b0);

        // The ends of the usable start codes. At 4.5 mV/uA coarse 8 gives
        // 360 mV and coarse 7 315 mV. At 4.85 mV/uA fine 29 gives 352 mV and
        // fine 28 340 mV, while a cold walk ends at coarse 8.
        start_search("warm coarse 8", 4.5, 1.0, 2'd0, 1'b1, 1'b1, 5'd8, 1'b0);
        wait_done(WALK_LIMIT);
        check_walk_dwells(3);
        finish_search(2, 5'd8, 1'b0, 1'b1, 1'b0);
        start_search("warm fine 29", 4.85, 1.0, 2'd0, 1'b1, 1'b1, 5'd29, 1'b1);
        wait_done(WALK_LIMIT);
        check_walk_dwells(3);
        finish_search(2, 5'd29, 1'b1, 1'b1, 1'b0);

        // At coarse 31 the jump stays at 31. At 1.13 mV/uA coarse 31 gives
        // 350 mV and coarse 30 339 mV.
        start_search("warm coarse 31", 1.13, 1.0, 2'd0, 1'b1, 1'b1, 5'd31, 1'b0);
        wait_done(WALK_LIMIT);
        check_walk_dwells(2);
        finish_search(2, 5'd31, 1'b0, 1'b1, 1'b0);

        // Start codes that a cold walk never ends on walk cold: 24 dwells to coarse 9
        start_search("warm stale coarse 0", 4.0, 1.0, 2'd0, 1'b1, 1'b1, 5'd0, 1'b0);
        wait_done(WALK_LIMIT);
        check_walk_dwells(24);
        finish_search(2, 5'd9, 1'b0, 1'b1, 1'b0);
        start_search("warm coarse 7", 4.0, 1.0, 2'd0, 1'b1, 1'b1, 5'd7, 1'b0);
        wait_done(WALK_LIMIT);
        check_walk_dwells(24);
        finish_search(2, 5'd9, 1'b0, 1'b1, 1'b0);
        start_search("warm fine 0", 4.0, 1.0, 2'd0, 1'b1, 1'b1, 5'd0, 1'b1);
        wait_done(WALK_LIMIT);
        check_walk_dwells(24);
        finish_search(2, 5'd9, 1'b0, 1'b1, 1'b0);
        start_search("warm fine 30", 4.0, 1.0, 2'd0, 1'b1, 1'b1, 5'd30, 1'b1);
        wait_done(WALK_LIMIT);
        check_walk_dwells(24);
        finish_search(2, 5'd9, 1'b0, 1'b1, 1'b0);
        start_search("warm fine 31", 4.0, 1.0, 2'd0, 1'b1, 1'b1, 5'd31, 1'b1);
        wait_done(WALK_LIMIT);
        check_walk_dwells(24);
        finish_search(2, 5'd9, 1'b0, 1'b1, 1'b0);

        // The crystal needs more current than at its last calibration. At 3
        // mV/uA coarse 10 and 11 are low and coarse 12 (360 mV) is the cold
        // walk's code.
        start_search("warm up-walk", 3.0, 1.0, 2'd0, 1'b1, 1'b1, 5'd9, 1'b0);
        wait_done(WALK_LIMIT);
        check_walk_dwells(3);
        finish_search(2, 5'd12, 1'b0, 1'b1, 1'b0);

        // From fine 27 the up-walk passes fine 31 (310 mV) into coarse 8
        // (320 mV) and ends at coarse 9
        passed_into_coarse = 1'b0;
        start_search("warm up-walk into coarse", 4.0, 1.0, 2'd0, 1'b1, 1'b1, 5'd27, 1'b1);
        wait_done(WALK_LIMIT);
        check_walk_dwells(6);
        check(passed_into_coarse, "the walk did not pass from fine 31 into coarse 8");
        finish_search(2, 5'd9, 1'b0, 1'b1, 1'b0);

        // A low sample at coarse 31 in the up-walk goes back to waiting for
        // above, and with none the timeout follows. A start-up transient gives
        // the first above, then 1 mV/uA stays below the threshold.
        start_search("warm up-walk at full scale", 1.0, 1.0, 2'd0, 1'b1, 1'b1, 5'd28, 1'b0);
        force_above = 1'b1;
        repeat (4) next_clock();
        force_above = 1'b0;
        wait_done(WALK_LIMIT);
        check_walk_dwells(3 + TIMEOUT_CLOCKS / dwell_clocks(dwell));
        finish_search(2, 5'd31, 1'b0, 1'b0, 1'b1);

        // The crystal stops after done: restart at coarse 31 after two low
        // samples, done falls when above has not come back, then the timeout
        start_search("crystal stops", 4.0, 1.0, 2'd0, 1'b1);
        wait_done(WALK_LIMIT);
        repeat (3 * dwell_clocks(dwell)) next_clock();
        crystal_present = 1'b0;
        waited = 0;
        while (code != 5'd31 && waited < 4 * dwell_clocks(dwell)) begin
            next_clock();
            waited++;
        end
        restart_cycle = cycle;
        check(code == 5'd31 && !fine && done, "no restart at coarse 31 with done held");
        check(waited <= 3 * dwell_clocks(dwell), $sformatf("restart %0d clocks after the crystal stopped", waited));
        while (done && cycle - restart_cycle < MONITOR_LOST_CLOCKS + 10)
            next_clock();
        check(!done && cycle - restart_cycle <= MONITOR_LOST_CLOCKS,
              $sformatf("done fell %0d clocks after the restart", cycle - restart_cycle));
        wait_done(TIMEOUT_CLOCKS);
        check(cycle - restart_cycle == TIMEOUT_CLOCKS,
              $sformatf("weak_crystal %0d clocks after the restart", cycle - restart_cycle));
        finish_search(2, 5'd31, 1'b0, 1'b0, 1'b1);

        // The crystal comes back after done fell: a warm walk, and done again
        // The crystal goes once the monitor has had its first sample, which otherwise
        // steps up once more and so moves the warm start
        start_search("crystal back after done fell", 4.0, 1.0, 2'd0, 1'b1);
        wait_done(WALK_LIMIT);
        repeat (3 * dwell_clocks(dwell)) next_clock();
        crystal_present = 1'b0;
        wait (!done);
        repeat (100) next_clock();
        crystal_present = 1'b1;
        first_above = -1;
        wait_done(WALK_LIMIT);
        check_walk_dwells(3);
        finish_search(2, 5'd9, 1'b0, 1'b1, 1'b0);

        // Two low samples with the crystal still swinging: the restart keeps done,
        // and the warm walk ends where it began
        done_fell = 1'b0;
        start_search("restart, crystal swinging", 4.0, 1.0, 2'd0, 1'b1);
        wait_done(WALK_LIMIT);
        repeat (3 * dwell_clocks(dwell)) next_clock();
        done_fell = 1'b0;
        force_low = 1'b1;
        repeat (2 * dwell_clocks(dwell) + 2) next_clock();
        force_low = 1'b0;
        wait (code == 5'd31);
        repeat (12 * dwell_clocks(dwell)) next_clock();
        check(!done_fell, "done fell during the restart");
        finish_search(2, 5'd9, 1'b0, 1'b1, 1'b0);

        // The same after the crystal's loss has risen: the warm walk goes up to
        // coarse 12 with done held
        start_search("restart, more current", 4.0, 1.0, 2'd0, 1'b1);
        wait_done(WALK_LIMIT);
        repeat (3 * dwell_clocks(dwell)) next_clock();
        done_fell = 1'b0;
        gain_mv_per_ua = 3.0;
        wait (code == 5'd31);
        repeat (12 * dwell_clocks(dwell)) next_clock();
        check(!done_fell, "done fell during the restart");
        finish_search(2, 5'd12, 1'b0, 1'b1, 1'b0);

        // Dips of above for one dwell each, apart or one dwell between, do not restart
        start_search("one-dwell dip", 4.0, 1.0, 2'd1, 1'b1);
        wait_done(WALK_LIMIT);
        repeat (3 * dwell_clocks(dwell)) next_clock();
        done_fell = 1'b0;
        moves_before = code_moves;
        force_low = 1'b1;
        repeat (dwell_clocks(dwell)) next_clock();
        force_low = 1'b0;
        repeat (3 * dwell_clocks(dwell)) next_clock();
        force_low = 1'b1;
        repeat (dwell_clocks(dwell)) next_clock();
        force_low = 1'b0;
        repeat (dwell_clocks(dwell)) next_clock();
        force_low = 1'b1;
        repeat (dwell_clocks(dwell)) next_clock();
        force_low = 1'b0;
        repeat (4 * dwell_clocks(dwell)) next_clock();
        check(code_moves == moves_before && done && !done_fell, "a one-dwell dip moved the search");
        finish_search(2, 5'd9, 1'b0, 1'b1, 1'b0);

        // The found code leaves the amplitude inside the hysteresis (350 mV at coarse
        // 10 against 345 to 355 mV): one more step up, and no restart after it
        start_search("found code inside the hysteresis", 3.5, 1.0, 2'd0, 1'b1);
        hysteresis_mv = 10.0;
        wait_done(WALK_LIMIT);
        check(code == 5'd10 && !fine, $sformatf("the walk ended at %s, not coarse 10", code_name(code, fine)));
        done_fell = 1'b0;
        moves_before = code_moves;
        repeat (12 * dwell_clocks(dwell)) next_clock();
        check(code == 5'd11 && !fine && done && !done_fell && code_moves == moves_before + 1,
              $sformatf("after done: %s, %0d code moves; expected one step up to coarse 11",
                        code_name(code, fine), code_moves - moves_before));
        finish_search(2, 5'd11, 1'b0, 1'b1, 1'b0);
        hysteresis_mv = 0.0;

        $display("failures = %0d", failures);
        $finish;
    end

    // The longest case is far below this, so a hang cannot pass
    initial begin
        #(CLOCK_NS * 2.0e6);
        $fatal(1, "bench timed out in case %s", case_name);
    end

endmodule
