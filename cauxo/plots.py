"""Datasheet plots drawn from raw files."""

from __future__ import annotations

from pathlib import Path

import numpy as np

from . import measure, osc
from .rawfile import Plot


def _pyplot():
    try:
        import matplotlib
    except ImportError:
        raise RuntimeError("matplotlib is not installed, so no plot can be drawn") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot


def plot_osc_transient(plot: Plot, out, vdd: float, title: str | None = None):
    """Gate envelope and search code of an osc run, as a PNG."""
    pyplot = _pyplot()
    t = plot.scale
    xin = plot["v(xin)"]
    code = osc.code_trace(plot, vdd)

    # center on the last half of the run, where the bias has settled
    half = t >= 0.5 * (t[0] + t[-1])
    center = measure.mean_over(t[half], xin[half])
    middles, _, amplitudes = measure.cycle_amplitudes(t, xin, center)

    figure, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=(7.0, 4.8),
                                             gridspec_kw={"height_ratios": [3, 2]})
    upper.plot(t * 1e6, xin, color="0.8", linewidth=0.3, rasterized=True, label="v(xin)")
    upper.plot(middles * 1e6, center + amplitudes, color="C0", linewidth=1.0, label="envelope")
    upper.plot(middles * 1e6, center - amplitudes, color="C0", linewidth=1.0)
    upper.set_ylabel("xin (V)")
    upper.legend(loc="lower right", fontsize="small")
    upper.grid(True, linewidth=0.3)

    lower.step(t * 1e6, code, where="post", color="C1")
    lower.set_ylabel("code")
    lower.set_xlabel("time (us)")
    lower.set_ylim(-1, 32)
    lower.set_yticks([0, 8, 16, 24, 31])
    lower.grid(True, linewidth=0.3)

    rises = measure.crossings(t, plot["v(done)"], vdd / 2, rising=True)
    if len(rises):
        for axis in (upper, lower):
            axis.axvline(rises[0] * 1e6, color="C2", linewidth=0.8, linestyle="--")
        lower.annotate("done", (rises[0] * 1e6, 31), color="C2", fontsize="small",
                       xytext=(3, -10), textcoords="offset points")

    if title:
        upper.set_title(title)
    figure.tight_layout()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=150)
    pyplot.close(figure)
    return np.asarray(middles), np.asarray(amplitudes)
