// Reset test of cauxo_search for Icarus: no output may be x or z once reset
// has been applied.

`timescale 1ns / 1ps

module reset_test;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       above = 1'b0;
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

    initial begin
        // Reset between edges, then a walk with `above` toggling at random
        #200;
        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        for (step = 0; step < 3000; step = step + 1) begin
            @(negedge clk);
            above = ($random(seed) & 3) != 0;
        end

        // Every dwell setting, each after its own reset
        for (step = 0; step < 4; step = step + 1) begin
            @(negedge clk);
            rst_n = 1'b0;
            dwell = step;
            above = 1'b1;
            @(negedge clk);
            rst_n = 1'b1;
            repeat (3 * (8 << (3 * step))) @(negedge clk);
            above = 1'b0;
            repeat (2 * (8 << (3 * step))) @(negedge clk);
        end

        // Timeout with `above` held low
        @(negedge clk);
        rst_n = 1'b0;
        dwell = 2'd0;
        above = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        repeat (16384 + 20) @(negedge clk);

        if (clocks == 0)
            $fatal(1, "no clock edge was checked");
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
