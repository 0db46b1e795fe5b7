#!/usr/bin/env python3
"""Plot of an osc run's gate envelope and search code, for the datasheet."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cauxo import osc  # noqa: E402
from cauxo.measure import MeasureError  # noqa: E402
from cauxo.plots import plot_osc_transient  # noqa: E402
from cauxo.rawfile import RawFileError  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--raw", required=True, help="raw file of an osc run")
    parser.add_argument("--out", required=True, help="PNG to write, e.g. build/tb/osc_tt.png")
    parser.add_argument("--vdd", type=float, default=1.8, help="supply of the run in V")
    parser.add_argument("--title", help="title above the plot")
    args = parser.parse_args(argv)

    try:
        plot = osc.load(args.raw)
        plot_osc_transient(plot, args.out, args.vdd, args.title)
    except (RawFileError, MeasureError, osc.OscBenchError, RuntimeError) as error:
        print(f"osc_plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
