"""Figures of the slicer bench."""

from __future__ import annotations

from . import measure
from .rawfile import read_plot

SETTLE = 0.5e-6
CLOCK = "v(clk_out)"
SUPPLY = "i(vslc)"
BIAS = "i(vislc)"


class SlicerBenchError(ValueError):
    """The slicer run can't give its figures."""


def figures(raw_path, vdd: float) -> dict[str, float]:
    """Duty of the slicer's clock in % and its current in uA, after the bias has settled.

    The current is the slicer's own supply plus the bias current that it takes from cauxo_bias.
    """
    if not vdd > 0:
        raise SlicerBenchError(f"supply {vdd!r} V is not positive")
    plot = read_plot(raw_path, "transient")
    missing = [name for name in (CLOCK, SUPPLY, BIAS) if name not in plot]
    if missing:
        raise SlicerBenchError(f"{raw_path}: transient plot lacks {', '.join(missing)} "
                               f"(it holds {', '.join(plot.names)})")
    t = plot.scale
    stop = float(t[-1])
    if stop <= SETTLE:
        raise SlicerBenchError(f"{raw_path}: the run ends at {stop * 1e6:.3f} us, "
                               f"before the bias has settled at {SETTLE * 1e6:.1f} us")
    clk = plot[CLOCK]
    cycles = measure.whole_cycles(t, clk, vdd / 2, (SETTLE, stop))

    # ngspice counts current into the + node of a source: vslc feeds the slicer, and vislc
    # passes the bias current from the bias cell's output into the slicer
    own = -measure.mean_over(t, plot[SUPPLY], cycles)
    bias = measure.mean_over(t, plot[BIAS], cycles)
    return {"duty_pct": measure.duty_pct(t, clk, vdd / 2, (SETTLE, stop)),
            "idd_ua": (own + bias) * 1e6}


def format_figures(values: dict[str, float]) -> list[str]:
    return [f"duty_pct = {values['duty_pct']:.3f}", f"idd_ua = {values['idd_ua']:.2f}"]
