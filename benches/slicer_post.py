#!/usr/bin/env python3
"""Duty of the slicer bench's clock, read from the raw file its deck writes."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cauxo import slicer  # noqa: E402
from cauxo.measure import MeasureError  # noqa: E402
from cauxo.rawfile import RawFileError  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--raw", help="raw file (default: $SIGNOFF_DIR/slicer.raw)")
    parser.add_argument("--vdd", type=float, help="supply in V (default: $SIGNOFF_VDD)")
    args = parser.parse_args(argv)

    raw = args.raw
    if raw is None:
        run_dir = os.environ.get("SIGNOFF_DIR")
        if not run_dir:
            parser.error("no --raw given and SIGNOFF_DIR is not set")
        raw = os.path.join(run_dir, "slicer.raw")

    vdd = args.vdd
    if vdd is None:
        text = os.environ.get("SIGNOFF_VDD")
        if not text:
            parser.error("no --vdd given and SIGNOFF_VDD is not set")
        try:
            vdd = float(text)
        except ValueError:
            parser.error(f"SIGNOFF_VDD={text!r} is not a number")

    try:
        values = slicer.figures(raw, vdd)
    except (RawFileError, MeasureError, slicer.SlicerBenchError) as error:
        print(f"slicer_post: {error}", file=sys.stderr)
        return 1

    for line in slicer.format_figures(values):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
