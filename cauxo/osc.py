"""Figures of the whole-oscillator transient (osc bench)."""

from __future__ import annotations

import numpy as np

from . import measure
from .rawfile import Plot, read_plot

# The monitor's first sample, one dwell of 8 us after done, may step the code up once more, so the
# window opens 10 us after that.
SETTLE_AFTER_DONE = 18e-6
MIN_WINDOW = 10e-6
STARTUP_LEVEL = 0.3
CODE_BITS = [f"v(code{bit})" for bit in range(5)]
VECTORS = ["v(xin)", "v(xout)", "v(clk_out)", "v(done)", "v(weak)", "v(fine)", *CODE_BITS, "i(vsup)"]

# name, scale, format
FIGURES = [
    ("amplitude_mv", 1e3, "{:.2f}"),
    ("duty_pct", 1.0, "{:.3f}"),
    ("clock_mhz", 1e-6, "{:.5f}"),
    ("idd_ua", 1e6, "{:.2f}"),
    ("envelope_pct", 1.0, "{:.3f}"),
    ("startup_us", 1e6, "{:.3f}"),
    ("code", None, "{:d}"),
    ("fine", None, "{:d}"),
]


class OscBenchError(ValueError):
    """The osc run can't give its figures."""


def load(raw_path) -> Plot:
    """Transient plot of an osc run, with every vector the figures need."""
    plot = read_plot(raw_path, "transient")
    missing = [name for name in VECTORS if name not in plot]
    if missing:
        raise OscBenchError(f"{raw_path}: transient plot lacks {', '.join(missing)} "
                            f"(it holds {', '.join(plot.names)})")
    return plot


def done_time(plot: Plot, vdd: float) -> float:
    t = plot.scale
    rises = measure.crossings(t, plot["v(done)"], vdd / 2, rising=True)
    if len(rises) == 0:
        weak = plot["v(weak)"][-1] > vdd / 2
        raise OscBenchError(
            f"{plot.source}: v(done) never rises through {vdd / 2:.3g} V "
            f"(v(weak) is {'high' if weak else 'low'} at the end of the run)"
        )
    return float(rises[0])


def settled_window(plot: Plot, vdd: float) -> tuple[float, float]:
    start = done_time(plot, vdd) + SETTLE_AFTER_DONE
    stop = float(plot.scale[-1])
    if stop - start < MIN_WINDOW:
        raise OscBenchError(
            f"{plot.source}: the settled window from {start * 1e6:.3f} us (done + "
            f"{SETTLE_AFTER_DONE * 1e6:.0f} us) to the end at {stop * 1e6:.3f} us holds "
            f"{max(stop - start, 0) * 1e6:.3f} us, at least {MIN_WINDOW * 1e6:.0f} us needed"
        )
    return start, stop


def logic_level(plot: Plot, name: str, vdd: float, window) -> int:
    """A status line read as 0 or 1 over the window, which must hold it steady."""
    t = plot.scale
    inside = (t >= window[0]) & (t <= window[1])
    values = plot[name][inside]
    if len(values) == 0:
        raise OscBenchError(f"{plot.source}: no samples of {name} in the settled window")
    if np.min(values) < vdd / 2 < np.max(values):
        raise OscBenchError(f"{plot.source}: {name} changes within the settled window")
    mean = float(np.mean(values))
    if 0.25 * vdd < mean < 0.75 * vdd:
        raise OscBenchError(f"{plot.source}: {name} sits at {mean:.3f} V, not a logic level of {vdd} V")
    return int(mean > vdd / 2)


def code_trace(plot: Plot, vdd: float) -> np.ndarray:
    """The code at every time point, each bit sliced at vdd/2."""
    code = np.zeros(plot.points, dtype=int)
    for bit, name in enumerate(CODE_BITS):
        code += (plot[name] > vdd / 2).astype(int) << bit
    return code


def figures(raw_path, vdd: float) -> dict[str, float | int]:
    """Every figure of an osc run, in SI units (code and fine as integers)."""
    if not vdd > 0:
        raise OscBenchError(f"supply {vdd!r} V is not positive")
    plot = load(raw_path)
    t = plot.scale
    window = settled_window(plot, vdd)
    xin = plot["v(xin)"]
    clk = plot["v(clk_out)"]

    clock_hz = measure.frequency(t, clk, vdd / 2, window)
    cycles = measure.whole_cycles(t, clk, vdd / 2, window)
    center = measure.mean_over(t, xin, window)

    # ngspice counts current into the + node of vsup, so supply current reads negative
    supply = -measure.mean_over(t, plot["i(vsup)"], cycles)

    # cycles much longer than the clock are the supply ramp and the bias settling, not oscillation
    startup = measure.startup_time(t, xin, STARTUP_LEVEL, center, max_period=2.0 / clock_hz)

    code = sum(logic_level(plot, name, vdd, window) << bit for bit, name in enumerate(CODE_BITS))

    return {
        "amplitude_mv": measure.peak_amplitude(t, xin, window),
        "duty_pct": measure.duty_pct(t, clk, vdd / 2, window),
        "clock_mhz": clock_hz,
        "idd_ua": supply,
        "envelope_pct": measure.envelope_variation_pct(t, xin, window),
        "startup_us": startup,
        "code": code,
        "fine": logic_level(plot, "v(fine)", vdd, window),
    }


def format_figures(values: dict[str, float | int]) -> list[str]:
    lines = []
    for name, scale, pattern in FIGURES:
        value = values[name]
        if scale is not None:
            value = value * scale
        lines.append(f"{name} = {pattern.format(value)}")
    return lines
