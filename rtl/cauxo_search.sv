// Drive search of the cauxo oscillator. From full scale the tail steps down one code a dwell
// while the synchronised `above` is high (coarse 7 passes to fine 28, the same current) and
// back up one code at the first low sample, which sets `done`, or the search stops at code 31
// with `weak_crystal` when `above` never comes. After `done` it keeps sampling `above` and
// walks again from the found code when the crystal fades. A reset can instead start a warm
// walk from a given code, or hold code 0 for an external clock.
//
// bypass, warm, start_code and start_fine are taken by the first clock edge after rst_n
// rises and kept until the next reset, so they must be stable from the fall of rst_n until
// that edge. Every flop runs on the clock gated with en.

module cauxo_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       above,
    input  logic [1:0] dwell,
    input  logic       bypass,
    input  logic       warm,
    input  logic [4:0] start_code,
    input  logic       start_fine,
    output logic [4:0] code,
    output logic       fine,
    output logic       done,
    output logic       weak_crystal
);

    localparam logic [4:0]  CODE_FULL = 5'd31;
    localparam logic [4:0]  CODE_LAST_COARSE = 5'd7;
    localparam logic [4:0]  CODE_FIRST_FINE = 5'd28;
    localparam logic [4:0]  CODE_FIRST_COARSE = 5'd8;
    localparam logic [13:0] TIMEOUT_LAST = 14'd16383;
    // The monitor's count covers several growth time constants of a full-Q crystal at code 31
    // at the slowest search clock. The bypass count is 64 us at the fastest clock, 2 MHz, against
    // the 43 us that the slicer's threshold takes at ss, -40 C from a power-down.
    localparam int          MONITOR_LOST_CLOCKS = 1024;
    localparam int          BYPASS_SETTLE_CLOCKS = 128;

    localparam logic [13:0] MONITOR_LOST_LAST = 14'(MONITOR_LOST_CLOCKS - 1);
    localparam logic [13:0] BYPASS_SETTLE_LAST = 14'(BYPASS_SETTLE_CLOCKS - 1);

    // Clock gate

    logic search_clk;

`ifdef SYNTHESIS
    // ORFS maps this to sky130_fd_sc_hd__dlclkp_1 when OPENROAD_CLKGATE is defined
    OPENROAD_CLKGATE clock_gate (
        .CK  (clk),
        .E   (en),
        .GCK (search_clk)
    );
`else
    // Latch and gate, as in the kit's cell
    logic en_latched;

    always_latch begin
        if (!clk)
            en_latched = en;
    end

    assign search_clk = clk & en_latched;
`endif

    // Synchroniser

    logic above_meta;
    logic above_sync;

    always_ff @(posedge search_clk or negedge rst_n) begin
        if (!rst_n) begin
            above_meta <= 1'b0;
            above_sync <= 1'b0;
        end else begin
            above_meta <= above;
            above_sync <= above_meta;
        end
    end

    // Controller

    typedef enum logic [2:0] {
        START,
        WAIT,
        SETTLE,
        JUMPED,
        RISING,
        FALLING,
        WATCH,
        STOPPED
    } phase_t;

    phase_t      phase;
    logic [13:0] timer;
    logic [4:0]  warm_code;
    logic        warm_fine;
    logic        warm_start;
    logic        low_once;
    logic        settled;

    // The wait, the bypass count and the dwells never overlap, so they share one timer.
    // A dwell ends when the low 3, 6, 9 or 12 timer bits are all ones, which is cheaper
    // than a full compare and still ends within the new length if dwell changes mid-walk.
    wire walking = phase == JUMPED || phase == RISING || phase == FALLING || phase == WATCH;

    wire dwell_end = walking && (&timer[2:0])
                     && (dwell == 2'd0 || (&timer[5:3])
                     && (dwell == 2'd1 || (&timer[8:6])
                     && (dwell == 2'd2 || (&timer[11:9]))));

    wire timer_clear = walking ? dwell_end : phase == WAIT && above_sync;

    // A cold walk ends one code above its first low sample, at coarse 31, or at fine 1 when
    // that is still high. Coarse 7 always moves on (to coarse 8 or fine 28) and fine 28 is
    // the highest fine code it reaches, so it never ends below coarse 8, at fine 0 or above
    // fine 29. A warm start from such a code is walked cold.
    wire warm_usable = warm_fine ? warm_code != 5'd0 && warm_code <= 5'd29
                                 : warm_code >= CODE_FIRST_COARSE;

    always_ff @(posedge search_clk or negedge rst_n) begin
        if (!rst_n) begin
            phase        <= START;
            timer        <= '0;
            code         <= CODE_FULL;
            fine         <= 1'b0;
            done         <= 1'b0;
            weak_crystal <= 1'b0;
            warm_code    <= '0;
            warm_fine    <= 1'b0;
            warm_start   <= 1'b0;
            low_once     <= 1'b0;
            settled      <= 1'b0;
        end else if (phase != STOPPED) begin
            timer <= timer_clear ? '0 : timer + 14'd1;

            case (phase)
                // Mode inputs
                START: begin
                    warm_code  <= start_code;
                    warm_fine  <= start_fine;
                    warm_start <= warm;
                    if (bypass) begin
                        code  <= '0;
                        phase <= SETTLE;
                    end else begin
                        phase <= WAIT;
                    end
                end

                SETTLE: begin
                    if (timer == BYPASS_SETTLE_LAST) begin
                        done  <= 1'b1;
                        phase <= STOPPED;
                    end
                end

                // Code 31 until above
                WAIT: begin
                    if (above_sync) begin
                        if (warm_start && warm_usable) begin
                            code  <= warm_code == CODE_FULL ? CODE_FULL : warm_code + 5'd1;
                            fine  <= warm_fine;
                            phase <= JUMPED;
                        end else begin
                            phase <= FALLING;
                        end
                    end else if (timer == TIMEOUT_LAST) begin
                        weak_crystal <= 1'b1;
                        phase        <= STOPPED;
                    end else if (timer == MONITOR_LOST_LAST) begin
                        // only high here after a monitor restart
                        done <= 1'b0;
                    end
                end

                // Walk. Until a warm walk has had a high sample after its jump, each
                // low sample steps it up, and fine 31 (77.5 uA) goes on to coarse 8 (80 uA).
                JUMPED, RISING, FALLING: begin
                    settled <= 1'b0;
                    if (dwell_end) begin
                        if (above_sync && phase == RISING) begin
                            done  <= 1'b1;
                            phase <= WATCH;
                        end else if (above_sync) begin
                            phase <= FALLING;
                            if (!fine && code == CODE_LAST_COARSE) begin
                                fine <= 1'b1;
                                code <= CODE_FIRST_FINE;
                            end else if (code == 5'd1) begin
                                done  <= 1'b1;
                                phase <= WATCH;
                            end else begin
                                code <= code - 5'd1;
                            end
                        end else if (phase == FALLING) begin
                            if (code != CODE_FULL)
                                code <= code + 5'd1;
                            done  <= 1'b1;
                            phase <= WATCH;
                        end else if (code != CODE_FULL) begin
                            code  <= code + 5'd1;
                            phase <= RISING;
                        end else if (fine) begin
                            fine  <= 1'b0;
                            code  <= CODE_FIRST_COARSE;
                            phase <= RISING;
                        end else begin
                            // Full scale is still not enough. The search waits for above again
                            // as after a restart, then walks down cold or times out.
                            warm_start <= 1'b0;
                            phase      <= WAIT;
                        end
                    end
                end

                // Monitor
                // A walk that ends on a low sample steps back up with `above` low, which must
                // then rise through the detector's hysteresis. If the found code leaves the
                // amplitude inside it, the first sample is low and one more step up clears it,
                // since a step is larger than the hysteresis.
                WATCH: begin
                    if (dwell_end) begin
                        if (above_sync) begin
                            low_once <= 1'b0;
                            settled  <= 1'b1;
                        end else if (!settled) begin
                            settled <= 1'b1;
                            if (code != CODE_FULL) begin
                                code <= code + 5'd1;
                            end else if (fine) begin
                                fine <= 1'b0;
                                code <= CODE_FIRST_COARSE;
                            end else begin
                                low_once <= 1'b1;
                            end
                        end else if (!low_once) begin
                            low_once <= 1'b1;
                        end else begin
                            low_once   <= 1'b0;
                            warm_code  <= code;
                            warm_fine  <= fine;
                            warm_start <= 1'b1;
                            code       <= CODE_FULL;
                            fine       <= 1'b0;
                            phase      <= WAIT;
                        end
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
