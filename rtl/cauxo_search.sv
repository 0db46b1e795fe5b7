// Drive search of the cauxo oscillator. The tail is held at full scale until
// the synchronised `above` is first seen, then `above` is sampled at the end of
// every dwell and each high sample steps the tail down one code (coarse 7 passes
// to fine 28, which is the same current). The first low sample steps back up one
// code and sets `done`. If `above` never comes within 16384 clocks, the search
// stops at code 31 with `weak_crystal`, which flags a missing, shorted or too
// lossy crystal.

module cauxo_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       above,
    input  logic [1:0] dwell,
    output logic [4:0] code,
    output logic       fine,
    output logic       done,
    output logic       weak_crystal
);

    localparam logic [4:0]  CODE_FULL = 5'd31;
    localparam logic [4:0]  CODE_LAST_COARSE = 5'd7;
    localparam logic [4:0]  CODE_FIRST_FINE = 5'd28;
    localparam logic [13:0] TIMEOUT_LAST = 14'd16383;

    // Synchroniser

    logic above_meta;
    logic above_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            above_meta <= 1'b0;
            above_sync <= 1'b0;
        end else begin
            above_meta <= above;
            above_sync <= above_meta;
        end
    end

    // Controller
    //
    // The wait timeout and the dwell never run at the same time, so they share
    // one 14-bit timer. It restarts from zero when the walk begins.

    logic        walking;
    logic [13:0] timer;

    wire stopped = done | weak_crystal;

    // A dwell ends when the low 3, 6, 9 or 12 timer bits are all ones. This
    // is cheaper than a full compare, and a dwell setting changed mid-walk
    // still ends within the new length.
    wire dwell_end = walking && (&timer[2:0])
                     && (dwell == 2'd0 || (&timer[5:3])
                     && (dwell == 2'd1 || (&timer[8:6])
                     && (dwell == 2'd2 || (&timer[11:9]))));

    wire restart = walking ? dwell_end : above_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            walking      <= 1'b0;
            timer        <= '0;
            code         <= CODE_FULL;
            fine         <= 1'b0;
            done         <= 1'b0;
            weak_crystal <= 1'b0;
        end else if (!stopped) begin
            timer <= restart ? '0 : timer + 14'd1;

            if (!walking) begin
                if (above_sync)
                    walking <= 1'b1;
                else if (timer == TIMEOUT_LAST)
                    weak_crystal <= 1'b1;
            end else if (dwell_end) begin
                if (above_sync) begin
                    if (!fine && code == CODE_LAST_COARSE) begin
                        fine <= 1'b1;
                        code <= CODE_FIRST_FINE;
                    end else if (code == 5'd1) begin
                        done <= 1'b1;
                    end else begin
                        code <= code - 5'd1;
                    end
                end else begin
                    if (code != CODE_FULL)
                        code <= code + 5'd1;
                    done <= 1'b1;
                end
            end
        end
    end

endmodule
