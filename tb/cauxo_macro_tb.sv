// The search calibrating the macro's behavioural model, with the full-Q crystal at tt.

`timescale 1ns / 1ps

module cauxo_macro_tb;

    localparam real CLOCK_NS = 1000.0;
    localparam int DWELL_SETTING = 3;
    localparam real LIMIT_NS = 300e6;

    // the code that the tt osc run of the transistors finds
    localparam int EXPECTED_CODE = 10;
    localparam bit EXPECTED_FINE = 1'b0;

    // the specification's window of the calibrated amplitude
    localparam real WINDOW_LOW_V = 0.30;
    localparam real WINDOW_HIGH_V = 0.45;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic       bypass = 1'b0;
    logic       above;
    logic       clk_out;
    logic [4:0] code;
    logic       fine;
    logic       done;
    logic       weak_crystal;
    wire        xin;
    wire        xout;
    wire        vdd = 1'b1;
    wire        vss = 1'b0;
    wire        vcm;
    wire        vref;
    wire        ibias;

    cauxo_search search (
        .clk          (clk),
        .rst_n        (rst_n),
        .en           (en),
        .above        (above),
        .dwell        (2'(DWELL_SETTING)),
        .bypass       (bypass),
        .warm         (1'b0),
        .start_code   (5'd0),
        .start_fine   (1'b0),
        .code         (code),
        .fine         (fine),
        .done         (done),
        .weak_crystal (weak_crystal)
    );

    cauxo ip (
        .vdd     (vdd),
        .vss     (vss),
        .xin     (xin),
        .xout    (xout),
        .vcm     (vcm),
        .vref    (vref),
        .ibias   (ibias),
        .d0      (code[0]),
        .d1      (code[1]),
        .d2      (code[2]),
        .d3      (code[3]),
        .d4      (code[4]),
        .fine    (fine),
        .en      (en),
        .bypass  (bypass),
        .above   (above),
        .clk_out (clk_out)
    );

    always #(CLOCK_NS / 2.0) clk = ~clk;

    int failures = 0;

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL macro: %s", message);
        end
    endtask

    int clock_edges = 0;
    always @(posedge clk_out) clock_edges++;

    realtime enabled_at;
    realtime clock_at = 0.0;
    always @(posedge clk_out)
        if (clock_at == 0.0)
            clock_at = $realtime;

    initial begin
        #(10 * CLOCK_NS);
        en = 1'b1;
        rst_n = 1'b1;
        enabled_at = $realtime;

        fork
            wait (done || weak_crystal);
            #(LIMIT_NS);
        join_any
        disable fork;

        check(done, "the calibration did not end");
        check(!weak_crystal, "weak_crystal rose");
        check(code == 5'(EXPECTED_CODE) && fine == EXPECTED_FINE,
              $sformatf("the walk ended at %s %0d, not coarse %0d", fine ? "fine" : "coarse", code, EXPECTED_CODE));

        // the amplitude at the found code, after the envelope has settled
        #(5e6);
        check(ip.amplitude > WINDOW_LOW_V && ip.amplitude < WINDOW_HIGH_V,
              $sformatf("amplitude %.1f mV is out of the window", ip.amplitude * 1e3));

        clock_edges = 0;
        #(1000.0);
        check(clock_edges >= 15 && clock_edges <= 17, $sformatf("%0d clk_out edges in 1 us", clock_edges));

        // power-down holds clk_out and above low
        en = 1'b0;
        #(1000.0);
        clock_edges = 0;
        #(1000.0);
        check(clock_edges == 0 && !above && !clk_out, "clk_out or above moved in power-down");

        $display("macro_code = %0d", code);
        $display("macro_fine = %0d", fine);
        $display("macro_amplitude_mv = %.1f", ip.amplitude * 1e3);
        $display("macro_clock_start_ms = %.3f", (clock_at - enabled_at) * 1e-6);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
