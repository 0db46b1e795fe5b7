#!/usr/bin/env python3
"""bypass_settle bench: time from the entry to bypass until the external clock's duty has settled."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cauxo import bypass  # noqa: E402
from cauxo.measure import MeasureError  # noqa: E402
from cauxo.post import read_figures  # noqa: E402
from cauxo.model_runs import ROOT, BlockRunError, Corner, compose, run_ngspice  # noqa: E402
from cauxo.rawfile import RawFileError  # noqa: E402

DECK = ROOT / "benches" / "bypass_settle.spice"


def main():
    try:
        corner = Corner()
        netlist, count = bypass.poly_at_temperature(corner.netlist.read_text(), corner.temp)
        corner.netlist = corner.folder / "cells_at_temperature.spice"
        corner.netlist.write_text(netlist)
        log = run_ngspice(compose(DECK, corner), corner.folder, "bypass_settle")
        values = bypass.settle_figures(corner.folder / "bypass_settle.raw", corner.vdd)
        rf_ohm = read_figures(log, bypass.BypassBenchError).get("rf_ohm")
        if rf_ohm is None:
            raise bypass.BypassBenchError(f"{log} prints no rf_ohm")
    except (BlockRunError, bypass.BypassBenchError, MeasureError, RawFileError, OSError) as error:
        print(f"bypass_settle: {error}", file=sys.stderr)
        return 1
    print(f"poly_resistors = {count}")
    print(f"rf_mohm = {rf_ohm * 1e-6:.4f}")
    print(f"settle_us = {values['settle_s'] * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
