#!/usr/bin/env python3
"""clk_out while the search walks, step by step, from an osc run's raw file."""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cauxo import measure, osc  # noqa: E402
from cauxo.rawfile import RawFileError  # noqa: E402

# The code bits of one step change a few ns apart, which leaves passing codes that no step holds.
SHORTEST_STEP = 100e-9
STEADY_SPREAD = 0.25
DUTY_LIMITS = (45.0, 55.0)


@dataclass(frozen=True)
class Step:
    start: float
    stop: float
    fine: int
    code: int
    cycles: int
    frequency: float | None
    period_min: float | None
    period_max: float | None
    duty: float | None
    duty_min: float | None
    duty_max: float | None


def steps(plot, vdd: float) -> list[Step]:
    """Each stretch of constant code and range, with the clock's whole cycles inside it."""
    t = plot.scale
    state = osc.code_trace(plot, vdd) + 32 * (plot["v(fine)"] > vdd / 2).astype(int)
    edges = np.nonzero(np.diff(state))[0] + 1
    bounds = [0, *edges, len(t) - 1]

    found = []
    for first, last in zip(bounds[:-1], bounds[1:]):
        start, stop = float(t[first]), float(t[last])
        if stop - start < SHORTEST_STEP:
            continue
        fine, code = divmod(int(state[first]), 32)
        try:
            _, periods, duties = measure.clock_cycles(t, plot["v(clk_out)"], vdd / 2, (start, stop))
        except measure.MeasureError:
            found.append(Step(start, stop, fine, code, 0, None, None, None, None, None, None))
            continue
        found.append(Step(start, stop, fine, code, len(periods), float(len(periods) / np.sum(periods)),
                          float(np.min(periods)), float(np.max(periods)),
                          float(np.sum(duties * periods) / np.sum(periods)),
                          float(np.min(duties)), float(np.max(duties))))
    return found


def summary(plot, vdd: float) -> dict[str, float]:
    """When clk_out first rises, runs steadily and keeps its duty inside the limits, when done
    rises, and the clock until done: frequency, mean duty and periods from the steady point, duty
    extremes from the point where it stays inside.

    The clock runs steadily from the first rise after which, until done, no period strays more than
    STEADY_SPREAD from the median.
    """
    t, clk = plot.scale, plot["v(clk_out)"]
    done = osc.done_time(plot, vdd)
    rises = measure.crossings(t, clk, vdd / 2, rising=True)
    rises = rises[rises < done]
    if len(rises) < measure.MIN_CYCLES + 1:
        raise osc.OscBenchError(f"{plot.source}: clk_out rises {len(rises)} times before done "
                                f"at {done * 1e6:.3f} us")
    periods = np.diff(rises)
    typical = float(np.median(periods))
    stray = np.nonzero(np.abs(periods - typical) > STEADY_SPREAD * typical)[0]
    steady = float(rises[stray[-1] + 1]) if len(stray) else float(rises[0])
    starts, periods, duties = measure.clock_cycles(t, clk, vdd / 2, (steady, done))
    outside = np.nonzero((duties < DUTY_LIMITS[0]) | (duties > DUTY_LIMITS[1]))[0]
    if len(outside) and outside[-1] == len(duties) - 1:
        raise osc.OscBenchError(f"{plot.source}: the last cycle before done has a duty of "
                                f"{duties[-1]:.2f}%, outside {DUTY_LIMITS[0]:g} to {DUTY_LIMITS[1]:g}%")
    inside = outside[-1] + 1 if len(outside) else 0
    duty_from = float(starts[inside])
    return {
        "first_edge_us": float(rises[0]) * 1e6,
        "steady_from_us": steady * 1e6,
        "duty_inside_from_us": duty_from * 1e6,
        "done_us": done * 1e6,
        "walk_cycles": len(periods),
        "walk_clock_mhz": float(len(periods) / np.sum(periods)) * 1e-6,
        "walk_period_min_ns": float(np.min(periods)) * 1e9,
        "walk_period_max_ns": float(np.max(periods)) * 1e9,
        "walk_duty_pct": float(np.sum(duties * periods) / np.sum(periods)),
        "walk_duty_min_pct": float(np.min(duties[inside:])),
        "walk_duty_max_pct": float(np.max(duties[inside:])),
    }


def format_steps(found: list[Step]) -> list[str]:
    lines = ["| from (us) | to (us) | range | code | cycles | clock (MHz) | period (ns) | duty (%) |",
             "|---|---|---|---|---|---|---|---|"]
    for step in found:
        head = (f"| {step.start * 1e6:.2f} | {step.stop * 1e6:.2f} | {'fine' if step.fine else 'coarse'} "
                f"| {step.code} | {step.cycles} |")
        if step.cycles == 0:
            lines.append(head + " no whole cycle | | |")
            continue
        lines.append(head + f" {step.frequency * 1e-6:.4f} | {step.period_min * 1e9:.3f} to "
                            f"{step.period_max * 1e9:.3f} | {step.duty:.2f} ({step.duty_min:.2f} to "
                            f"{step.duty_max:.2f}) |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--raw", required=True, help="raw file of an osc run")
    parser.add_argument("--vdd", type=float, required=True, help="supply of the run in V")
    args = parser.parse_args(argv)

    try:
        if not args.vdd > 0:
            raise osc.OscBenchError(f"supply {args.vdd!r} V is not positive")
        plot = osc.load(args.raw)
        figures = summary(plot, args.vdd)
        found = steps(plot, args.vdd)
    except (RawFileError, measure.MeasureError, osc.OscBenchError) as error:
        print(f"clock_ready: {error}", file=sys.stderr)
        return 1

    for line in format_steps(found):
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
