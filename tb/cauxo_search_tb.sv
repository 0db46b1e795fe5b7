// Self-checking bench of cauxo_search around an envelope model of the crystal.

`timescale 1ns / 1ps

module cauxo_search_tb;

    localparam real CLOCK_NS = 1000.0;
    localparam real THRESHOLD_MV = 345.0;
    localparam int TIMEOUT_CLOCKS = 16384;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       above;
    logic [1:0] dwell = 2'd0;
    logic [4:0] code;
    logic       fine;
    logic       done;
    logic       weak_crystal;

    cauxo_search dut (
        .clk          (clk),
        .rst_n        (rst_n),
        .above        (above),
        .dwell        (dwell),
        .code         (code),
        .fine         (fine),
        .done         (done),
        .weak_crystal (weak_crystal)
    );

    always #(CLOCK_NS / 2.0) clk = ~clk;

    // Crystal model
    //
    // The amplitude settles towards gain times the tail current with a time
    // constant of tau clocks. It is updated on the falling edge, so `above`
    // moves half a clock away from the edges that sample it.

    real gain_mv_per_ua = 0.0;
    real tau_clocks = 1.0;
    real amplitude_mv = 0.0;
    bit  crystal_present = 1'b0;
    bit  force_above = 1'b0;

    function automatic real tail_ua(logic [4:0] tail_code, logic tail_fine);
        return tail_fine ? 2.5 * real'(tail_code) : 10.0 * real'(tail_code);
    endfunction

    always @(negedge clk) begin
        if (crystal_present)
            amplitude_mv += (gain_mv_per_ua * tail_ua(code, fine) - amplitude_mv)
                            * (1.0 - $exp(-1.0 / tau_clocks));
        else
            amplitude_mv = 0.0;
        above <= force_above || amplitude_mv > THRESHOLD_MV;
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

    // Outputs move only with the clock, or with reset asserted
    realtime last_edge_time = 0.0;
    always @(posedge clk) last_edge_time = $realtime;
    always @(code or fine or done or weak_crystal)
        if (rst_n && $realtime != last_edge_time)
            check(1'b0, $sformatf("outputs moved at %0t ns, away from a clock edge", $realtime));

    // Every step of the walk, its size and its place in time
    int cycle;
    int first_above;
    logic [4:0] last_code;
    logic last_fine, last_done, last_weak;

    initial forever begin
        logic sampled_above, sampled_reset;

        @(posedge clk);
        sampled_above = above;
        sampled_reset = rst_n;
        #1;
        if (!sampled_reset || !rst_n) begin
            cycle = 0;
            first_above = -1;
        end else begin
            cycle++;
            if (first_above < 0 && sampled_above)
                first_above = cycle;
            if ({code, fine, done, weak_crystal} != {last_code, last_fine, last_done, last_weak})
                check_step();
        end
        {last_code, last_fine, last_done, last_weak} = {code, fine, done, weak_crystal};
    end

    task automatic check_step;
        int since;
        bit legal;

        if (last_done || last_weak) begin
            check(1'b0, $sformatf("outputs changed after the search had stopped, cycle %0d", cycle));
            return;
        end

        if (weak_crystal) begin
            check(first_above < 0, "weak_crystal set after above was seen");
            check(cycle == TIMEOUT_CLOCKS,
                  $sformatf("weak_crystal set at cycle %0d, not %0d", cycle, TIMEOUT_CLOCKS));
            check(code == 5'd31 && !fine && !done, "weak_crystal set away from coarse code 31");
            return;
        end

        if (done)
            legal = fine == last_fine
                    && (code == last_code + 5'd1 || code == last_code && (code == 5'd31 || code == 5'd1));
        else
            legal = fine == last_fine && code == last_code - 5'd1 && last_code > 5'd1
                    || !last_fine && last_code == 5'd7 && fine && code == 5'd28;
        check(legal, $sformatf("step from %s %0d to %s %0d, done %0d",
                               last_fine ? "fine" : "coarse", last_code,
                               fine ? "fine" : "coarse", code, done));

        // Two clocks of synchroniser and one to start the walk come first
        since = cycle - first_above - 2;
        check(first_above > 0 && since > 0 && since % dwell_clocks(dwell) == 0,
              $sformatf("step at cycle %0d, %0d cycles after above was first seen (dwell %0d)",
                        cycle, cycle - first_above, dwell_clocks(dwell)));
    endtask

    // Case runner

    task automatic start_search(input string name, input real gain, input real tau,
                                input logic [1:0] setting, input bit present);
        case_name = name;
        @(negedge clk);
        rst_n = 1'b0;
        gain_mv_per_ua = gain;
        tau_clocks = tau;
        dwell = setting;
        crystal_present = present;
        force_above = 1'b0;
        amplitude_mv = 0.0;
        repeat (3) @(negedge clk);
        check(code == 5'd31 && !fine && !done && !weak_crystal, "outputs not at their reset values");
        rst_n = 1'b1;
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
              $sformatf("ended at %s %0d, done %0d, weak_crystal %0d; expected %s %0d, done %0d, weak_crystal %0d",
                        fine ? "fine" : "coarse", code, done, weak_crystal,
                        want_fine ? "fine" : "coarse", want_code, want_done, want_weak));

        // Nothing moves afterwards, whatever the amplitude does
        force_above = 1'b1;
        repeat (3 * dwell_clocks(dwell)) @(posedge clk);
        force_above = 1'b0;
        repeat (3 * dwell_clocks(dwell)) @(posedge clk);
        #1;
        check(code == want_code && fine == want_fine && done == want_done && weak_crystal == want_weak,
              "outputs moved after the search had stopped");
    endtask

    // Longest walk: 24 coarse and 28 fine steps of the longest dwell
    localparam int WALK_LIMIT = 60 * 4096;

    initial begin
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
        rst_n = 1'b0;
        #1;
        check(code == 5'd31 && !fine && !done && !weak_crystal, "reset did not clear the outputs at once");
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        finish_search(WALK_LIMIT, 5'd9, 1'b0, 1'b1, 1'b0);

        // A new reset after done restarts with the crystal still swinging
        case_name = "restart after done";
        @(negedge clk);
        rst_n = 1'b0;
        gain_mv_per_ua = 20.0;
        @(negedge clk);
        rst_n = 1'b1;
        finish_search(WALK_LIMIT, 5'd7, 1'b1, 1'b1, 1'b0);

        $display("failures = %0d", failures);
        $finish;
    end

    // The longest case is far below this, so a hang cannot pass
    initial begin
        #(CLOCK_NS * 2.0e6);
        $fatal(1, "bench timed out in case %s", case_name);
    end

endmodule
