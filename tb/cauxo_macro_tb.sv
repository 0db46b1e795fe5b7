// The search calibrating the macro's behavioural model at tt, with the osc bench's crystal and with
// the full-Q crystal.

`timescale 1ns / 1ps

module cauxo_macro_tb;

    localparam real CLOCK_NS = 1000.0;
    localparam real LIMIT_NS = 300e6;

    // The osc bench's time-scaled crystal (Q = 100) at dwell 8, as in the tt osc run, which
    // finds coarse 11 with every block extracted.
    localparam real OSC_RM_OHM = 80.0;
    localparam real OSC_LM_H = 85.8e-6;
    localparam real OSC_START_V = 3.5e-6;
    localparam int EXPECTED_CODE = 11;
    localparam bit EXPECTED_FINE = 1'b0;

    // the specification's window of the calibrated amplitude
    localparam real WINDOW_LOW_V = 0.30;
    localparam real WINDOW_HIGH_V = 0.45;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic en = 1'b0;
    wire  vdd = 1'b1;
    wire  vss = 1'b0;

    always #(CLOCK_NS / 2.0) clk = ~clk;

    // one search and one macro for each crystal
    logic [4:0] code [2];
    logic       fine [2];
    logic       done [2];
    logic       weak_crystal [2];
    logic       above [2];
    logic       clk_out [2];

    cauxo_search search_osc (
        .clk(clk), .rst_n(rst_n), .en(en), .above(above[0]), .dwell(2'd0), .bypass(1'b0),
        .warm(1'b0), .start_code(5'd0), .start_fine(1'b0),
        .code(code[0]), .fine(fine[0]), .done(done[0]), .weak_crystal(weak_crystal[0])
    );

    cauxo #(.RM_OHM(OSC_RM_OHM), .LM_H(OSC_LM_H), .START_V(OSC_START_V)) ip_osc (
        .vdd(vdd), .vss(vss), .xin(), .xout(), .vcm(), .vref(), .ibias(),
        .d0(code[0][0]), .d1(code[0][1]), .d2(code[0][2]), .d3(code[0][3]), .d4(code[0][4]),
        .fine(fine[0]), .en(en), .bypass(1'b0), .above(above[0]), .clk_out(clk_out[0])
    );

    cauxo_search search_full (
        .clk(clk), .rst_n(rst_n), .en(en), .above(above[1]), .dwell(2'd3), .bypass(1'b0),
        .warm(1'b0), .start_code(5'd0), .start_fine(1'b0),
        .code(code[1]), .fine(fine[1]), .done(done[1]), .weak_crystal(weak_crystal[1])
    );

    cauxo ip_full (
        .vdd(vdd), .vss(vss), .xin(), .xout(), .vcm(), .vref(), .ibias(),
        .d0(code[1][0]), .d1(code[1][1]), .d2(code[1][2]), .d3(code[1][3]), .d4(code[1][4]),
        .fine(fine[1]), .en(en), .bypass(1'b0), .above(above[1]), .clk_out(clk_out[1])
    );

    int failures = 0;

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL macro: %s", message);
        end
    endtask

    int clock_edges = 0;
    always @(posedge clk_out[1]) clock_edges++;

    realtime enabled_at;
    realtime clock_at = 0.0;
    always @(posedge clk_out[1])
        if (clock_at == 0.0)
            clock_at = $realtime;

    task automatic wait_calibration(input int index, input string name);
        realtime start = $realtime;

        while (!done[index] && !weak_crystal[index] && $realtime - start < LIMIT_NS)
            @(posedge clk);
        check(done[index], $sformatf("%s: the calibration did not end", name));
        check(!weak_crystal[index], $sformatf("%s: weak_crystal rose", name));
    endtask

    initial begin
        #(10 * CLOCK_NS);
        en = 1'b1;
        rst_n = 1'b1;
        enabled_at = $realtime;

        // osc bench's crystal: the found code, after the monitor's first sample
        wait_calibration(0, "osc crystal");
        #(20 * CLOCK_NS);
        check(code[0] == 5'(EXPECTED_CODE) && fine[0] == EXPECTED_FINE,
              $sformatf("osc crystal: the walk ended at %s %0d, not coarse %0d",
                        fine[0] ? "fine" : "coarse", code[0], EXPECTED_CODE));
        check(ip_osc.amplitude > WINDOW_LOW_V && ip_osc.amplitude < WINDOW_HIGH_V,
              $sformatf("osc crystal: amplitude %.1f mV is out of the window", ip_osc.amplitude * 1e3));
        $display("macro_osc_code = %0d", code[0]);
        $display("macro_osc_fine = %0d", fine[0]);
        $display("macro_osc_amplitude_mv = %.1f", ip_osc.amplitude * 1e3);

        // full-Q crystal: the amplitude after the monitor's first sample has settled
        wait_calibration(1, "full-Q crystal");
        #(10e6);
        check(ip_full.amplitude > WINDOW_LOW_V && ip_full.amplitude < WINDOW_HIGH_V,
              $sformatf("full-Q crystal: amplitude %.1f mV is out of the window", ip_full.amplitude * 1e3));

        clock_edges = 0;
        #(1000.0);
        check(clock_edges >= 15 && clock_edges <= 17, $sformatf("%0d clk_out edges in 1 us", clock_edges));

        // power-down holds clk_out and above low
        en = 1'b0;
        #(1000.0);
        clock_edges = 0;
        #(1000.0);
        check(clock_edges == 0 && !above[1] && !clk_out[1], "clk_out or above moved in power-down");

        $display("macro_code = %0d", code[1]);
        $display("macro_fine = %0d", fine[1]);
        $display("macro_amplitude_mv = %.1f", ip_full.amplitude * 1e3);
        $display("macro_clock_start_ms = %.3f", (clock_at - enabled_at) * 1e-6);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
