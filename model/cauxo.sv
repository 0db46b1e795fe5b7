// Behavioural model of the cauxo macro for system simulation, not for synthesis.
//
// The gate amplitude A follows the envelope model, dA/dt = A (Rneg(A, code) - Rm) / (2 Lm) with
// Rneg = (K - Rloss/gm) I1(A, code) / A, from the block runs of one corner (cauxo_fit.svh, tt).
// `above` compares A with the detector's trip and clk_out runs at the crystal's frequency once A
// has grown past the slicer's input level. In bypass, clk_out follows a logic clock on xin.

`timescale 1ns / 1ps

/* verilator lint_off UNUSEDSIGNAL */
// The defaults are the full-Q crystal of the datasheet (Rm 80 Ohm, Cm 7 fF at 16 MHz) and its
// thermal motion at the gate. START_V only sets how long the start takes.
module cauxo #(
    parameter real RM_OHM = 80.0,
    parameter real LM_H = 14.13e-3,
    parameter real FREQUENCY_HZ = 16e6,
    parameter real START_V = 0.27e-6,
    parameter real SLICER_MIN_V = 0.05,
    parameter real STEP_NS = 100.0
) (
    inout  wire  vdd,
    inout  wire  vss,
    inout  wire  xin,
    inout  wire  xout,
    inout  wire  vcm,
    inout  wire  vref,
    inout  wire  ibias,
    input  wire  d0,
    input  wire  d1,
    input  wire  d2,
    input  wire  d3,
    input  wire  d4,
    input  wire  fine,
    input  wire  en,
    input  wire  bypass,
    output logic above,
    output logic clk_out
);
/* verilator lint_on UNUSEDSIGNAL */

`include "cauxo_fit.svh"

    localparam real HALF_PERIOD_NS = 0.5e9 / FREQUENCY_HZ;

    // the detector's hysteresis, in gate amplitude
    localparam real HYSTERESIS_V = 4.5e-3;

    real amplitude;
    logic running;
    logic oscillator;

    initial begin
        amplitude = 0.0;
        oscillator = 1'b0;
        above = 1'b0;
    end

    // The core runs in normal mode alone. In power-down and in bypass the tail is off, and the
    // crystal rings down at its own rate, 2 Lm / Rm.
    assign running = en && !bypass;

    function automatic logic [5:0] setting(logic [4:0] code, logic fine_range);
        return {fine_range, code};
    endfunction

    // I1(A), held at its last value past the grid, where the pair is fully steered
    function automatic real first_harmonic(real level, logic [5:0] index);
        real position;
        int low;

        if (level <= GRID_START_V)
            return level * GM[index];
        if (level >= GRID_START_V + GRID_STEP_V * real'(GRID_POINTS - 1))
            return I1[index][GRID_POINTS - 1];
        position = (level - GRID_START_V) / GRID_STEP_V;
        low = int'($floor(position));
        return I1[index][low] + (I1[index][low + 1] - I1[index][low]) * (position - real'(low));
    endfunction

    function automatic real rneg(real level, logic [5:0] index);
        return COUPLING[index] * first_harmonic(level, index) / level;
    endfunction

    // envelope
    always #(STEP_NS) begin
        logic [5:0] index;
        real rate;

        index = running ? setting({d4, d3, d2, d1, d0}, fine) : 6'd0;
        if (running && amplitude < START_V)
            amplitude = START_V;
        if (amplitude > 0.0) begin
            rate = (rneg(amplitude, index) - RM_OHM) / (2.0 * LM_H);
            amplitude = amplitude * $exp(rate * STEP_NS * 1e-9);
        end
        if (!running && amplitude < START_V)
            amplitude = 0.0;
    end

    // detector, with its rising trip above the falling one
    always #(STEP_NS) begin
        if (!running)
            above <= 1'b0;
        else
            above <= amplitude > TRIP_V + (above ? 0.0 : HYSTERESIS_V);
    end

    // slicer
    always #(HALF_PERIOD_NS) begin
        if (running && amplitude > SLICER_MIN_V)
            oscillator = !oscillator;
        else
            oscillator = 1'b0;
    end

    always_comb begin
        if (!en)
            clk_out = 1'b0;
        else if (bypass)
            clk_out = xin === 1'b1;
        else
            clk_out = oscillator;
    end

endmodule
