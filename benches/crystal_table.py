#!/usr/bin/env python3
"""Crystal selection: the largest motional resistance against C0 for a margin of five at code 31."""

from __future__ import annotations

import argparse
import csv
import re
import sys
from pathlib import Path

MARGIN = 5.0
ROW = "rneg_full"
C0_FIELD = re.compile(r"\bc0_pf=([0-9.]+)\b")


class CrystalRunError(ValueError):
    """The rneg runs can't give the table."""


def read_sweep(folder, c0_values) -> dict[float, float]:
    """-Re Z at code 31 against C0 in pF, from the values.csv of one signoff sim run."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise CrystalRunError(f"{path} is missing")
    rneg = {}
    with path.open(newline="") as file:
        for record in csv.DictReader(file):
            if record.get("row") != ROW:
                continue
            match = C0_FIELD.search(record.get("where", ""))
            if not match:
                raise CrystalRunError(f"{path}: no c0_pf in {record.get('where')!r}")
            c0 = float(match.group(1))
            if c0 in rneg:
                raise CrystalRunError(f"{path}: C0 {c0} pF appears twice")
            try:
                rneg[c0] = float(record["value"])
            except (TypeError, ValueError):
                raise CrystalRunError(f"{path}: C0 {c0} pF reads {record.get('value')!r}") from None
    missing = [c0 for c0 in c0_values if c0 not in rneg]
    if missing:
        raise CrystalRunError(f"{path}: no {ROW} figure at C0 = {missing} pF")
    return {c0: rneg[c0] for c0 in c0_values}


def table(worst: dict[float, float], typical: dict[float, float]) -> list[str]:
    """RST table: C0, -Re Z at the worst point and at tt, and the largest Rm with a margin of five."""
    lines = [
        "====== ============================ ===================== =====================",
        "C0     -Re Z, worst point (Ohm)      -Re Z, tt (Ohm)       Largest Rm (Ohm)",
        "====== ============================ ===================== =====================",
    ]
    for c0 in worst:
        lines.append(f"{c0:g} pF".ljust(7) + f"{worst[c0]:.1f}".ljust(29)
                     + f"{typical[c0]:.1f}".ljust(22) + f"{worst[c0] / MARGIN:.0f}")
    lines.append(lines[0])
    return lines


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--worst", required=True, help="signoff sim output of the worst point")
    parser.add_argument("--typical", required=True, help="signoff sim output at tt")
    parser.add_argument("--c0", required=True, help="C0 values in pF, comma separated")
    args = parser.parse_args(argv)
    try:
        c0_values = [float(text) for text in args.c0.split(",")]
        worst = read_sweep(args.worst, c0_values)
        typical = read_sweep(args.typical, c0_values)
    except (CrystalRunError, ValueError) as error:
        print(f"crystal_table: {error}", file=sys.stderr)
        return 1
    print("\n".join(table(worst, typical)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
