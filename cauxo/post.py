"""Command line of the benches' post scripts: raw file and supply from arguments or signoff."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from cauxo.measure import MeasureError
from cauxo.rawfile import RawFileError

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


def read_figures(log, error=ValueError) -> dict[str, float]:
    """Figures that a run printed as "name = number"; a garbled or repeated one raises error."""
    log = Path(log)
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise error(f"{log}: {name} reads {text!r}, not a number") from None
        if not math.isfinite(value):
            raise error(f"{log}: {name} is {text}")
        if name in figures:
            raise error(f"{log}: {name} is printed twice")
        figures[name] = value
    return figures


def run(description, name, raw_name, figures, format_figures, errors=(), argv=None):
    """Print the bench's figures; return 1 with a message when the run can't be measured."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--raw", help=f"raw file (default: $SIGNOFF_DIR/{raw_name})")
    parser.add_argument("--vdd", type=float, help="supply in V (default: $SIGNOFF_VDD)")
    args = parser.parse_args(argv)

    raw = args.raw
    if raw is None:
        run_dir = os.environ.get("SIGNOFF_DIR")
        if not run_dir:
            parser.error("no --raw given and SIGNOFF_DIR is not set")
        raw = os.path.join(run_dir, raw_name)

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
        values = figures(raw, vdd)
    except (RawFileError, MeasureError, *errors) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1

    for line in format_figures(values):
        print(line)
    return 0
