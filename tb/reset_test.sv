// Reset test of cauxo_search for Icarus: no output may be x or z once reset
// has been applied.

`timescale 1ns / 1ps

module reset_test;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       en = 1'b1;
    logic       above = 1'b0;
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

    always #500 clk = ~clk;

    integer unknowns = 0;
    integer clocks = 0;
    bit     armed = 1'b0;

    // Both clock edges are looked at once reset has been asserted
    always @(negedge rst_n) begin
        #1;
        armed = 1'b1;
    end

    always @(posedge clk or negedge clk) begin
        if (armed) begin
            #1;
            clocks = clocks + 1;
            if ((^{code, fine, done, weak_crystal}) === 1'bx) begin
                unknowns = unknowns + 1;
                if (unknowns <= 10)
                    $display("unknown output at %0t ns: code %b fine %b done %b weak_crystal %b",
                             $time, code, fine, done, weak_crystal);
            end
        end
    end

    integer step;
    integer seed = 11;

    // The integrator ties rst_n to en
    task automatic restart(input logic [1:0] setting, input logic bypass_mode, input logic warm_start,
                           input logic [4:0] warm_code, input logic warm_fine);
        @(negedge clk);
        rst_n = 1'b0;
        en = 1'b0;
        dwell = setting;
        bypass = bypass_mode;
        warm = warm_start;
        start_code = warm_code;
        start_fine = warm_fine;
        @(negedge clk);
        rst_n = 1'b1;
        en = 1'b1;
    endtask

    task automatic random_above(input integer count);
        integer i;

        for (i = 0; i < count; i = i + 1) begin
            @(negedge clk);
            above = ($random(seed) & 3) != 0;
        end
    endtask

    initial begin
        // Reset between edges, then a walk with `above` toggling at random
        #200;
        rst_n = 1'b0;
        en = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        en = 1'b1;
        random_above(3000);

        // Every dwell setting, each after its own reset
        for (step = 0; step < 4; step = step + 1) begin
            restart(step, 1'b0, 1'b0, 5'd0, 1'b0);
            above = 1'b1;
            repeat (3 * (8 << (3 * step))) @(negedge clk);
            above = 1'b0;
            repeat (2 * (8 << (3 * step))) @(negedge clk);
        end

        // Timeout with `above` held low
        restart(2'd0, 1'b0, 1'b0, 5'd0, 1'b0);
        above = 1'b0;
        repeat (16384 + 20) @(negedge clk);

        // Bypass, past its count, with `above` moving
        restart(2'd0, 1'b1, 1'b0, 5'd0, 1'b0);
        random_above(1100);
        restart(2'd0, 1'b1, 1'b1, 5'd12, 1'b0);
        random_above(1100);

        // Warm starts from every start code in both ranges, with `above` at random
        for (step = 0; step < 64; step = step + 1) begin
            restart(2'd0, 1'b0, 1'b1, step[4:0], step[5]);
            random_above(300);
        end

        // Monitor restarts, and the mode pins moving after reset
        restart(2'd0, 1'b0, 1'b1, 5'd9, 1'b0);
        above = 1'b1;
        repeat (200) @(negedge clk);
        for (step = 0; step < 40; step = step + 1) begin
            above = 1'b0;
            repeat (8 + ($random(seed) & 31)) @(negedge clk);
            above = 1'b1;
            bypass = $random(seed);
            warm = $random(seed);
            start_code = $random(seed);
            start_fine = $random(seed);
            repeat (8 + ($random(seed) & 63)) @(negedge clk);
        end

        // en alone low in mid-walk stops the clock, and the outputs hold
        restart(2'd0, 1'b0, 1'b0, 5'd0, 1'b0);
        above = 1'b1;
        repeat (60) @(negedge clk);
        en = 1'b0;
        repeat (40) @(negedge clk);
        en = 1'b1;
        random_above(500);

        if (clocks == 0)
            $fatal(1, "no clock edge was checked");
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
