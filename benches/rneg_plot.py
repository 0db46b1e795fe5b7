#!/usr/bin/env python3
"""Negative resistance against code at each corner, from rneg runs, for the datasheet."""

from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cauxo.post import read_figures  # noqa: E402

COARSE_CODES = range(1, 32)
FINE_CODES = range(1, 29)
COARSE_UNIT_UA = 10.0
FINE_UNIT_UA = 2.5
DECK_SHUNT_OHM = 1e12
HEADER = re.compile(r"^\* run at (\w+), ([0-9.]+) V, (-?[0-9.]+) C")
CORE = re.compile(r"^\.subckt cauxo_core\b(.*?)^\.ends", re.MULTILINE | re.DOTALL | re.IGNORECASE)

# Magic names the nets it finds inside a cell after their position, as in a_2211_1196#, and a
# schematic has no such name. signoff sim's own netlist column says schematic for this
# configuration whichever view of the core it ran, so the run's own netlist is read instead.
MAGIC_NET = re.compile(r"\ba_-?\d+_-?\d+#")


class RnegRunError(ValueError):
    """The rneg runs can't give the curve."""


@dataclass(frozen=True)
class Point:
    corner: str
    vdd: float
    temp: float
    code: int
    fine: int
    rneg_ohm: float
    core: str
    shunt_ohm: float

    @property
    def tail_ua(self) -> float:
        return self.code * (FINE_UNIT_UA if self.fine else COARSE_UNIT_UA)


def core_view(cells: Path) -> str:
    """extracted or schematic, from the core's subcircuit in a run's cells.spice."""
    match = CORE.search(cells.read_text())
    if not match:
        raise RnegRunError(f"{cells}: no subcircuit cauxo_core")
    return "extracted" if MAGIC_NET.search(match.group(1)) else "schematic"


def read_run(folder: Path, corner: str) -> Point:
    """One run folder of signoff sim: run.sp's title gives supply and temperature, run.log the
    figures and cells.spice the core's view."""
    deck, log, cells = folder / "run.sp", folder / "run.log", folder / "cells.spice"
    for path in (deck, log, cells):
        if not path.is_file():
            raise RnegRunError(f"{folder}: no {path.name}")
    title = deck.read_text().splitlines()[:1]
    match = HEADER.match(title[0]) if title else None
    if not match:
        raise RnegRunError(f"{deck}: title line {title[:1]!r} names no supply and temperature")

    figures = read_figures(log, RnegRunError)
    missing = [name for name in ("code_read", "fine_read", "rshunt_ohm", "rneg_ohm") if name not in figures]
    if missing:
        raise RnegRunError(f"{log}: no {', '.join(missing)}")
    code, fine = figures["code_read"], figures["fine_read"]
    if code != int(code) or not 0 <= code <= 31 or fine not in (0, 1):
        raise RnegRunError(f"{log}: code {code:g}, fine {fine:g} is not a code of the core")
    return Point(corner, float(match.group(2)), float(match.group(3)), int(code), int(fine),
                 figures["rneg_ohm"], core_view(cells), figures["rshunt_ohm"])


def collect(runs: list[tuple[str, Path]]) -> list[Point]:
    """Every point of the given signoff sim --out folders, checked for a whole sweep a corner
    and one view of the core."""
    points = []
    for corner, out_folder in runs:
        folders = sorted(path.parent for path in (out_folder / "spec" / "rneg").glob("*/run.sp"))
        if not folders:
            raise RnegRunError(f"{out_folder}: no rneg run")
        points += [read_run(folder, corner) for folder in folders]

    views = {point.core for point in points}
    if len(views) != 1:
        raise RnegRunError(f"the runs mix views of the core: {', '.join(sorted(views))}")

    seen = {}
    for point in points:
        key = (point.corner, point.fine, point.code)
        if key in seen:
            raise RnegRunError(f"{point.corner}: {'fine' if point.fine else 'coarse'} code "
                               f"{point.code} was run twice")
        seen[key] = point

    for corner in dict.fromkeys(corner for corner, _ in runs):
        conditions = {(point.vdd, point.temp) for point in points if point.corner == corner}
        if len(conditions) != 1:
            raise RnegRunError(f"{corner}: runs at more than one supply or temperature {sorted(conditions)}")
        for fine, codes in ((0, COARSE_CODES), (1, FINE_CODES)):
            absent = [code for code in codes if (corner, fine, code) not in seen]
            if absent:
                raise RnegRunError(f"{corner}: no run of {'fine' if fine else 'coarse'} codes "
                                   f"{', '.join(map(str, absent))}")
    return points


def plot(points: list[Point], out: Path):
    try:
        import matplotlib
    except ImportError:
        raise RuntimeError("matplotlib is not installed, so no plot can be drawn") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axis = pyplot.subplots(figsize=(8.0, 5.0), dpi=100)
    corners = list(dict.fromkeys(point.corner for point in points))
    for color, corner in enumerate(corners):
        mine = [point for point in points if point.corner == corner]
        label = f"{corner}, {mine[0].vdd:g} V, {mine[0].temp:g} C"
        for fine, style in ((0, "-"), (1, "--")):
            line = sorted((point for point in mine if point.fine == fine), key=lambda point: point.code)
            axis.plot([point.tail_ua for point in line], [point.rneg_ohm for point in line],
                      style, marker="." if fine == 0 else None, color=f"C{color}",
                      label=f"{label}{', fine' if fine else ''}")

    # points whose first operating point was false, solved again with a lower shunt
    again = [point for point in points if point.shunt_ohm < DECK_SHUNT_OHM]
    if again:
        axis.plot([point.tail_ua for point in again], [point.rneg_ohm for point in again], "o",
                  markerfacecolor="none", color="black", label="solved with a 1 GOhm shunt")

    axis.set_xscale("log")
    axis.set_xticks([2.5, 5, 10, 20, 50, 100, 200, 310])
    axis.set_xticklabels(["2.5", "5", "10", "20", "50", "100", "200", "310"])
    axis.set_xlabel("tail current, nominal (uA): coarse code x 10, fine code x 2.5")
    axis.set_ylabel("-Re Z at 16 MHz (Ohm)")
    codes = axis.secondary_xaxis("top", functions=(lambda ua: ua / COARSE_UNIT_UA,
                                                   lambda code: code * COARSE_UNIT_UA))
    codes.set_xticks([1, 2, 4, 7, 10, 16, 31])
    codes.set_xticklabels(["1", "2", "4", "7", "10", "16", "31"])
    codes.set_xlabel("coarse code")
    axis.axhline(160, color="0.5", linewidth=0.8, linestyle=":")
    axis.annotate("160 Ohm", (2.6, 160), xytext=(0, 3), textcoords="offset points",
                  fontsize="small", color="0.4")
    axis.set_title(f"-Re Z of core and load at 16 MHz, {points[0].core} core", fontsize="medium")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize="small", loc="upper left")
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    pyplot.close(figure)


def parse_run(text: str) -> tuple[str, Path]:
    corner, separator, folder = text.partition("=")
    if not separator or not corner or not folder:
        raise argparse.ArgumentTypeError(f"{text!r} is not CORNER=FOLDER")
    return corner, Path(folder)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=parse_run, action="append", required=True,
                        help="CORNER=FOLDER, a signoff sim --out folder of rneg runs at that corner")
    parser.add_argument("--out", type=Path, required=True, help="PNG to write")
    args = parser.parse_args(argv)

    try:
        points = collect(args.run)
        plot(points, args.out)
    except (RnegRunError, OSError, RuntimeError) as error:
        print(f"rneg_plot: {error}", file=sys.stderr)
        return 1
    for point in sorted(points, key=lambda point: (point.corner, point.fine, point.code)):
        print(f"{point.corner} {'fine' if point.fine else 'coarse'} {point.code:2d} "
              f"{point.rneg_ohm:8.1f} Ohm  shunt {point.shunt_ohm:.0e} Ohm")
    return 0


if __name__ == "__main__":
    sys.exit(main())
