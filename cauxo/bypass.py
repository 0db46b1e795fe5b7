"""Figures of the bypass benches: an external clock squared by the slicer."""

from __future__ import annotations

import re

import numpy as np

from . import measure
from .rawfile import read_plot

WINDOW = 10e-6
LEAD = 5e-6
VECTORS = ["v(xin)", "v(clk_out)", "i(vsup)"]


class BypassBenchError(ValueError):
    """The bypass run can't give its figures."""


def figures(raw_path, vdd: float) -> dict[str, float]:
    """Duty in %, supply current in uA and xin amplitude in mV over the last 10 us of the run."""
    if not vdd > 0:
        raise BypassBenchError(f"supply {vdd!r} V is not positive")
    plot = read_plot(raw_path, "transient")
    missing = [name for name in VECTORS if name not in plot]
    if missing:
        raise BypassBenchError(f"{raw_path}: transient plot lacks {', '.join(missing)} "
                               f"(it holds {', '.join(plot.names)})")
    t = plot.scale
    stop = float(t[-1])
    if stop < (LEAD + WINDOW) * (1 - 1e-9):
        raise BypassBenchError(f"{raw_path}: the run ends at {stop * 1e6:.3f} us, before the "
                               f"{LEAD * 1e6:.0f} us lead and the {WINDOW * 1e6:.0f} us window")
    window = (stop - WINDOW, stop)
    clk = plot["v(clk_out)"]
    cycles = measure.whole_cycles(t, clk, vdd / 2, window)

    # ngspice counts current into the + node of vsup, so supply current reads negative
    return {
        "duty_pct": measure.duty_pct(t, clk, vdd / 2, window),
        "idd_ua": -measure.mean_over(t, plot["i(vsup)"], cycles) * 1e6,
        "xin_mv": measure.peak_amplitude(t, plot["v(xin)"], window) * 1e3,
    }


def format_figures(values: dict[str, float]) -> list[str]:
    return [f"duty_pct = {values['duty_pct']:.3f}",
            f"idd_ua = {values['idd_ua']:.2f}",
            f"xin_mv = {values['xin_mv']:.1f}"]


# Settling of the threshold

DUTY_BOUNDS = (45.0, 55.0)
PERIOD_TOLERANCE = 0.25
MIN_SETTLED = 10e-6
ENTRY = "v(en)"


def settle_time(t, clk, level, start, bounds=DUTY_BOUNDS, min_settled=MIN_SETTLED) -> float:
    """Time from start to the first clock cycle after which every cycle keeps its duty in bounds.

    Cycles run from one rising crossing to the next. One that holds other than exactly one falling
    crossing, or whose period is more than 25% off the median of the later half, is out of bounds,
    so that a split or missing edge can't pass. The run must hold at least min_settled of settled
    clock, or the settling can't be told from a clock that is still drifting.
    """
    low, high = bounds
    if not low < high:
        raise measure.MeasureError(f"duty bounds {low} and {high} are reversed")
    rises = measure.crossings(t, clk, level, rising=True)
    falls = measure.crossings(t, clk, level, rising=False)
    rises = rises[rises >= start]
    if len(rises) < measure.MIN_CYCLES + 1:
        raise BypassBenchError(f"the clock rises {len(rises)} times after {start * 1e6:.3f} us, "
                               f"too few to read its duty")
    periods = np.diff(rises)
    inside = np.searchsorted(falls, rises[1:]) - np.searchsorted(falls, rises[:-1], side="right")
    first_fall = falls[np.minimum(np.searchsorted(falls, rises[:-1], side="right"), len(falls) - 1)]
    duties = np.where(inside == 1, 100.0 * (first_fall - rises[:-1]) / periods, np.nan)
    typical = float(np.median(periods[len(periods) // 2:]))
    good = ((inside == 1) & (np.abs(periods - typical) <= PERIOD_TOLERANCE * typical)
            & (duties >= low) & (duties <= high))
    if not good[-1]:
        raise BypassBenchError(f"the last clock cycle, at {rises[-2] * 1e6:.3f} us, has a duty of "
                               f"{duties[-1]:.2f}% and a period of {periods[-1] * 1e9:.2f} ns, so the "
                               f"clock has not settled by the end of the run")
    if float(t[-1]) - rises[-1] > (1 + PERIOD_TOLERANCE) * typical:
        raise BypassBenchError(f"the clock's last rise is at {rises[-1] * 1e6:.3f} us, "
                               f"{(float(t[-1]) - rises[-1]) * 1e6:.3f} us before the end of the run")
    bad = np.nonzero(~good)[0]
    first = int(bad[-1]) + 1 if len(bad) else 0
    settled_from = float(rises[first])
    held = float(rises[-1]) - settled_from
    if held < min_settled:
        raise BypassBenchError(f"the clock settles at {settled_from * 1e6:.3f} us and the run holds "
                               f"only {held * 1e6:.3f} us of it after that, at least "
                               f"{min_settled * 1e6:.0f} us needed")
    return settled_from - start


def settle_figures(raw_path, vdd: float) -> dict[str, float]:
    """Time from the rise of en to a settled clock, in s."""
    if not vdd > 0:
        raise BypassBenchError(f"supply {vdd!r} V is not positive")
    plot = read_plot(raw_path, "transient")
    missing = [name for name in ("v(clk_out)", ENTRY) if name not in plot]
    if missing:
        raise BypassBenchError(f"{raw_path}: transient plot lacks {', '.join(missing)} "
                               f"(it holds {', '.join(plot.names)})")
    t = plot.scale
    rises = measure.crossings(t, plot[ENTRY], vdd / 2, rising=True)
    if len(rises) != 1:
        raise BypassBenchError(f"{raw_path}: en rises {len(rises)} times, once expected")
    entry = float(rises[0])
    return {"settle_s": settle_time(t, plot["v(clk_out)"], vdd / 2, entry)}


# Poly resistors at the run's temperature

POLY_BODY = "sky130_fd_pr__res_xhigh_po"
POLY_END = 0.0592
LENGTH = re.compile(r"(?<=\s)l=(\S+)")


def poly_at_temperature(netlist: str, temp: float) -> tuple[str, int]:
    """The netlist with every res_xhigh_po body lengthened by the kit's tc1 and tc2 at temp.

    ngspice drops the temperature coefficient of the body, so its length is scaled instead. The
    factor is written with the corner's own sheet resistance, which the kit's tc1 depends on.
    Returns the netlist and the count of resistors changed.
    """
    delta = temp - 25.0
    factor = (f"(1 + (-1.47e-3 - 5e-7*sw_sky130_fd_pr__res_xhigh_po_rs)*({delta:g}) "
              f"+ 2.7e-6*({delta:g})**2)")
    lines = []
    count = 0
    for line in netlist.splitlines():
        if POLY_BODY in line and not line.lstrip().startswith("*"):
            match = LENGTH.search(line)
            if not match:
                raise BypassBenchError(f"a {POLY_BODY} line has no length: {line.strip()!r}")
            length = match.group(1).strip("{}'")
            scaled = f"l={{{POLY_END} + {factor}*(({length}) - {POLY_END})}}"
            line = line[:match.start()] + scaled + line[match.end():]
            count += 1
        lines.append(line)
    if count == 0:
        raise BypassBenchError(f"the netlist holds no {POLY_BODY}, so nothing is at temperature")
    return "\n".join(lines) + "\n", count
