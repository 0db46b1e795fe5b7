"""Figures of the slicer bench."""

from __future__ import annotations

from . import measure
from .rawfile import read_plot

SETTLE = 0.5e-6
CLOCK = "v(clk_out)"


class SlicerBenchError(ValueError):
    """The slicer run can't give its figures."""


def figures(raw_path, vdd: float) -> dict[str, float]:
    """Duty of the slicer's clock after the bias has settled, in %."""
    if not vdd > 0:
        raise SlicerBenchError(f"supply {vdd!r} V is not positive")
    plot = read_plot(raw_path, "transient")
    if CLOCK not in plot:
        raise SlicerBenchError(f"{raw_path}: transient plot lacks {CLOCK} "
                               f"(it holds {', '.join(plot.names)})")
    t = plot.scale
    stop = float(t[-1])
    if stop <= SETTLE:
        raise SlicerBenchError(f"{raw_path}: the run ends at {stop * 1e6:.3f} us, "
                               f"before the bias has settled at {SETTLE * 1e6:.1f} us")
    clk = plot[CLOCK]
    return {"duty_pct": measure.duty_pct(t, clk, vdd / 2, (SETTLE, stop))}


def format_figures(values: dict[str, float]) -> list[str]:
    return [f"duty_pct = {values['duty_pct']:.3f}"]
