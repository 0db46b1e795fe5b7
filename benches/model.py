#!/usr/bin/env python3
"""Envelope model of cauxo at one corner, fitted from block runs, against the transistors or alone.

model: amp_error_pct compares calibrated amplitudes with the osc deck's Q = 100 crystal (Rm, Lm and
Cm read from benches/osc.spice, C0 3 pF), dwell 8 at 1 MHz, on transistors and in the model.
startup_ms is the model alone with the full-Q crystal (Rm 80 Ohm, Cm 7 fF, C0 3 pF), dwell 4096 at
1 MHz, from thermal motion to 90% of the calibrated amplitude.

model_sweep: sweep_amplitude_mv is the model's calibrated amplitude with the full-Q crystal
(Cm 7 fF, C0 3 pF) at dwell 4096 and 1 MHz, once for each Rm of the sweep.
"""

import argparse
import json
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cauxo import model, model_runs, osc  # noqa: E402
from cauxo.measure import MeasureError  # noqa: E402
from cauxo.rawfile import RawFileError  # noqa: E402

SEARCH_CLOCK = 1e6
OSC_DWELL = 0
FULL_Q_DWELL = 3
FULL_Q_RM = 80.0
FULL_Q_CM = 7e-15

# The coarse range alone holds about 60 to 80 Ohm. The fine range extends it to low-ESR crystals,
# and a 20 Ohm crystal is met on transistors (row amplitude_low_esr), so the design promises 20 to 80.
SWEEP_RM = [20.0 + 5.0 * step for step in range(13)]


def log(message):
    print(message, file=sys.stderr)


def fit(corner, command):
    trip, _ = model_runs.trip_amplitude(corner)
    log(f"detector trip {trip * 1e3:.2f} mV")
    fitted = model_runs.fit_corner(corner, trip, run=command)
    model.write_fit(corner.folder / "model_fit.json", [fitted])
    log(f"C1 {fitted.c1 * 1e12:.3f} pF, C2 {fitted.c2 * 1e12:.3f} pF, K {fitted.k:.4g} Ohm/S")
    return model.load_fit(corner.folder / "model_fit.json", corner.name)


def compare(corner, fitted):
    raw = model_runs.run_osc(corner)
    transistors = osc.figures(raw, corner.vdd)
    transistors["amplitude_mv"] *= 1e3

    crystal = model_runs.osc_crystal()
    calibration = model.calibrate(fitted, crystal, OSC_DWELL, SEARCH_CLOCK)
    if not calibration.done:
        raise model.ModelError(f"the model's search with the osc crystal ended without done "
                               f"(weak {calibration.weak})")
    model_mv = calibration.amplitude * 1e3
    error = abs(model_mv - transistors["amplitude_mv"]) / transistors["amplitude_mv"] * 100

    full_q = model.calibrate(fitted, model.Crystal.from_cm(FULL_Q_RM, FULL_Q_CM), FULL_Q_DWELL, SEARCH_CLOCK)
    if not full_q.done:
        raise model.ModelError(f"the model's search with the full-Q crystal ended without done "
                               f"(weak {full_q.weak})")
    startup = full_q.startup_time
    if not math.isfinite(startup):
        raise model.ModelError("the full-Q envelope never reached 90% of its calibrated amplitude")

    summary = {
        "osc_crystal": {"rm_ohm": crystal.rm, "lm_henry": crystal.lm, "cm_farad": crystal.cm},
        "osc_amplitude_mv": transistors["amplitude_mv"],
        "osc_code": transistors["code"],
        "osc_fine": transistors["fine"],
        "model_amplitude_mv": model_mv,
        "model_code": calibration.code,
        "model_fine": calibration.fine,
        "full_q_amplitude_mv": full_q.amplitude * 1e3,
        "full_q_code": full_q.code,
        "full_q_fine": full_q.fine,
        "full_q_done_ms": full_q.done_time * 1e3,
        "model_at_osc_code_mv": fitted.steady_amplitude(transistors["code"], transistors["fine"], crystal.rm) * 1e3,
    }
    (corner.folder / "model_compare.json").write_text(json.dumps(summary, indent=1) + "\n")
    log(f"transistors (Q = 100): {transistors['amplitude_mv']:.2f} mV at "
        f"{'fine' if transistors['fine'] else 'coarse'} {transistors['code']}")
    log(f"model (Q = 100): {model_mv:.2f} mV at {'fine' if calibration.fine else 'coarse'} {calibration.code}")
    log(f"model (full Q): {full_q.amplitude * 1e3:.2f} mV at {'fine' if full_q.fine else 'coarse'} "
        f"{full_q.code}, done at {full_q.done_time * 1e3:.2f} ms")

    print(f"amp_error_pct = {error:.3f}")
    print(f"startup_ms = {startup * 1e3:.4f}")
    print(f"model_amplitude_mv = {model_mv:.2f}")
    print(f"osc_amplitude_mv = {transistors['amplitude_mv']:.2f}")


def sweep(corner, fitted):
    rows = []
    for rm in SWEEP_RM:
        calibration = model.calibrate(fitted, model.Crystal.from_cm(rm, FULL_Q_CM), FULL_Q_DWELL, SEARCH_CLOCK)
        if not calibration.done:
            raise model.ModelError(f"the model's search at Rm {rm:g} Ohm ended without done "
                                   f"(weak {calibration.weak})")
        rows.append({"rm_ohm": rm, "amplitude_mv": calibration.amplitude * 1e3, "code": calibration.code,
                     "fine": calibration.fine})
        log(f"Rm {rm:g} Ohm: {calibration.amplitude * 1e3:.2f} mV at "
            f"{'fine' if calibration.fine else 'coarse'} {calibration.code}")
    (corner.folder / "model_sweep.json").write_text(json.dumps(rows, indent=1) + "\n")
    for row in rows:
        print(f"sweep_amplitude_mv = {row['amplitude_mv']:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("mode", choices=["compare", "sweep"])
    args = parser.parse_args(argv)
    try:
        corner = model_runs.Corner()
        bench = "model" if args.mode == "compare" else "model_sweep"
        command = f"signoff sim signoff/cauxo.toml {bench} --corner {corner.name}"
        fitted = fit(corner, command)
        if args.mode == "compare":
            compare(corner, fitted)
        else:
            sweep(corner, fitted)
    except (model.ModelError, model_runs.BlockRunError, osc.OscBenchError, MeasureError,
            RawFileError) as error:
        log(f"model: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
