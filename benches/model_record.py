#!/usr/bin/env python3
"""Long records of the envelope model at every corner: doc/model.rst and its plots."""

import argparse
import json
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from cauxo import model  # noqa: E402
from cauxo.plots import _pyplot  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
SEARCH_CLOCK = 1e6
DWELL = 3
FULL_Q_CM = 7e-15
STARTUP_RM = 80.0
RISEN_RM = 1.5 * STARTUP_RM
SWEEP_RM = [10.0 + 5.0 * step for step in range(15)]
WINDOW = (0.300, 0.450)
CODES_SHOWN = [(0, 31), (0, 20), (0, 12), (0, 10), (0, 8), (1, 28), (1, 14), (1, 4)]

SWEEP_COMMAND = "signoff sim signoff/cauxo.toml model_sweep --samples 0 --out build/model"
COMPARE_COMMAND = "signoff sim signoff/cauxo.toml model --samples 0 --out build/model_compare"


def code_name(fine, code):
    return f"{'fine' if fine else 'coarse'} {code}"


def gather(runs: Path, merged: Path):
    """Every corner's fit from its model_sweep run, in one file that the records read back."""
    fits = []
    for corner in CORNERS:
        path = runs / corner / "model_fit.json"
        fits.append(model.load_fit(path, corner))
    model.write_fit(merged, fits)
    return {corner: model.load_fit(merged, corner) for corner in CORNERS}


def records(fits):
    startup, sweep, modes = {}, {}, {}
    for corner, fit in fits.items():
        calibration = model.calibrate(fit, model.Crystal.from_cm(STARTUP_RM, FULL_Q_CM), DWELL, SEARCH_CLOCK)
        startup[corner] = calibration
        warm = model.calibrate(fit, model.Crystal.from_cm(STARTUP_RM, FULL_Q_CM), DWELL, SEARCH_CLOCK,
                               warm=(calibration.code, calibration.fine))
        risen, done_low = model.recalibrate(fit, calibration, model.Crystal.from_cm(RISEN_RM, FULL_Q_CM))
        modes[corner] = {"cold": calibration, "warm": warm, "risen": risen, "done_low": done_low}
        rows = []
        for rm in SWEEP_RM:
            run = model.calibrate(fit, model.Crystal.from_cm(rm, FULL_Q_CM), DWELL, SEARCH_CLOCK)
            margin = model.margin(fit, run.code, run.fine, rm) if run.done else math.nan
            rows.append({"rm": rm, "done": run.done, "weak": run.weak, "code": run.code, "fine": run.fine,
                         "amplitude": run.amplitude, "margin": margin, "done_time": run.done_time})
        sweep[corner] = rows
    return startup, sweep, modes


# Plots

def plot_startup(startup, out):
    pyplot = _pyplot()
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(7.0, 5.0), gridspec_kw={"height_ratios": [3, 2]})
    for index, (corner, run) in enumerate(startup.items()):
        shown = run.times <= 3e-3
        upper.semilogy(run.times[shown] * 1e3, run.amplitudes[shown] * 1e3, color=f"C{index}", label=corner)
        upper.axhline(0.9 * run.amplitude * 1e3, color=f"C{index}", linewidth=0.6, linestyle=":")
        code = np.where(run.fines == 1, run.codes / 4.0, run.codes)
        lower.step(run.times * 1e3, code, where="post", color=f"C{index}", label=corner)
    upper.set_ylabel("gate amplitude (mV)")
    upper.set_xlabel("time (ms)")
    upper.set_title("Model start-up, Rm 80 Ohm, Cm 7 fF, full Q (dotted: 90% of calibrated)", fontsize="medium")
    upper.legend(fontsize="small")
    upper.grid(True, linewidth=0.3)
    lower.set_ylabel("tail (coarse units)")
    lower.set_xlabel("time (ms), dwell 4096 at 1 MHz")
    lower.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    pyplot.close(figure)


def plot_sweep(sweep, out):
    pyplot = _pyplot()
    figure, axis = pyplot.subplots(figsize=(7.0, 4.0))
    axis.axhspan(WINDOW[0] * 1e3, WINDOW[1] * 1e3, color="0.92", label="window")
    for index, (corner, rows) in enumerate(sweep.items()):
        axis.plot([row["rm"] for row in rows], [row["amplitude"] * 1e3 for row in rows], marker="o",
                  markersize=3, color=f"C{index}", label=corner)
    axis.set_xlabel("crystal Rm (Ohm), Cm 7 fF, C0 3 pF")
    axis.set_ylabel("calibrated amplitude (mV)")
    axis.set_title("Model calibrated amplitude, dwell 4096 at 1 MHz", fontsize="medium")
    axis.legend(fontsize="small")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    pyplot.close(figure)


# Document

def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return "\n".join(lines)


def compare_rows(compare_root: Path):
    rows, missing = [], []
    for corner in CORNERS:
        path = compare_root / corner / "model_compare.json"
        if not path.exists():
            missing.append(corner)
            continue
        item = json.loads(path.read_text())
        error = abs(item["model_amplitude_mv"] - item["osc_amplitude_mv"]) / item["osc_amplitude_mv"] * 100
        rows.append([corner, f"{item['osc_amplitude_mv']:.1f}", code_name(item["osc_fine"], item["osc_code"]),
                     f"{item['model_amplitude_mv']:.1f}", code_name(item["model_fine"], item["model_code"]),
                     f"{error:.1f}", f"{item['model_at_osc_code_mv']:.1f}"])
    return rows, missing


def in_window(run) -> bool:
    return run.done and not run.weak and WINDOW[0] <= run.amplitude <= WINDOW[1]


def modes_section(modes):
    rows = []
    for corner, item in modes.items():
        cold, warm, risen = item["cold"], item["warm"], item["risen"]
        rows.append([corner, f"{cold.done_time * 1e3:.2f}", f"{warm.done_time * 1e3:.2f}",
                     code_name(warm.fine, warm.code), f"{warm.amplitude * 1e3:.1f}"])
    parts = [table(["Corner", "Cold done (ms)", "Warm done (ms)", "Warm code", "Amplitude (mV)"], rows),
             TEXT_RISEN]
    rows = []
    for corner, item in modes.items():
        cold, risen = item["cold"], item["risen"]
        found = code_name(risen.fine, risen.code) if risen.done and not risen.weak else "weak"
        rows.append([corner, code_name(cold.fine, cold.code), found,
                     f"{risen.amplitude * 1e3:.1f}" if risen.done else "none",
                     f"{(risen.done_time - cold.done_time) * 1e3:.1f}" if risen.done else "none",
                     f"{item['done_low'] * 1e3:.2f}", "yes" if in_window(risen) else "no"])
    parts.append(table(["Corner", "Code at 80 Ohm", "Code at 120 Ohm", "Amplitude (mV)",
                        "Change to done (ms)", "done low (ms)", "Window"], rows))
    return parts


def document(fits, startup, sweep, compare_root, modes):
    parts = [TEXT_HEAD]

    fit_rows = []
    for corner, fit in fits.items():
        fit_rows.append([corner, f"{fit.vdd:g}", f"{fit.temp:g}", f"{fit.extra['load_mim_xin_farad'] * 1e12:.2f}",
                         f"{fit.c1 * 1e12:.2f}", f"{fit.c2 * 1e12:.2f}", f"{fit.k / 1e5:.3f}",
                         f"{fit.trip * 1e3:.1f}"])
    parts.append(table(["Corner", "vdd (V)", "temp (C)", "MIM (pF)", "C1 (pF)", "C2 (pF)", "K (1e5 Ohm/S)",
                        "trip (mV)"], fit_rows))
    parts.append(TEXT_CODES)
    code_rows = []
    for corner, fit in fits.items():
        for fine, code in CODES_SHOWN:
            entry = fit.entry(code, fine)
            code_rows.append([corner, code_name(fine, code), f"{entry.gm * 1e3:.3f}", f"{fit.k * entry.gm:.0f}",
                              f"{entry.rneg_ac:.0f}", f"{entry.rloss:.1f}", f"{entry.i1[-1] * 1e6:.0f}"])
    parts.append(table(["Corner", "Code", "gm (mS)", "K gm (Ohm)", "-Re Z (Ohm)", "Rloss (Ohm)",
                        "I1 at 0.85 V (uA)"], code_rows))

    parts.append(TEXT_STARTUP)
    startup_rows = []
    for corner, run in startup.items():
        startup_rows.append([corner, f"{run.start_amplitude * 1e6:.2f}", f"{run.startup_time * 1e3:.3f}",
                             f"{run.done_time * 1e3:.1f}", code_name(run.fine, run.code),
                             f"{run.amplitude * 1e3:.1f}"])
    parts.append(table(["Corner", "Start (uV)", "Start-up (ms)", "Done (ms)", "Code", "Amplitude (mV)"],
                       startup_rows))

    parts.append(TEXT_MODES)
    parts.extend(modes_section(modes))

    parts.append(TEXT_SWEEP)
    for corner, rows in sweep.items():
        held = [row["rm"] for row in rows if row["done"] and WINDOW[0] <= row["amplitude"] <= WINDOW[1]]
        parts.append(f"\nAt {corner}, from the fit of ``make model`` (its run ``{SWEEP_COMMAND}``, "
                     f"corner {corner}):\n")
        body = []
        for row in rows:
            inside = row["done"] and WINDOW[0] <= row["amplitude"] <= WINDOW[1]
            body.append([f"{row['rm']:g}", code_name(row["fine"], row["code"]) if row["done"] else "weak",
                         f"{row['amplitude'] * 1e3:.1f}" if row["done"] else "none",
                         f"{row['margin']:.2f}" if row["done"] else "none",
                         f"{row['done_time'] * 1e3:.1f}" if row["done"] else "none",
                         "yes" if inside else "no"])
        parts.append(table(["Rm (Ohm)", "Code", "Amplitude (mV)", "Margin", "Done (ms)", "Window"], body))
        span = f"{min(held):g} to {max(held):g} Ohm" if held else "no Rm of the sweep"
        gaps = [row["rm"] for row in rows if row["rm"] >= (min(held) if held else 0)
                and row["rm"] <= (max(held) if held else 0) and row["rm"] not in held]
        parts.append(f"\nAt {corner} the window holds from {span}"
                     + (f", except at {', '.join(f'{rm:g}' for rm in gaps)} Ohm." if gaps else ".") + "\n")

    parts.append(TEXT_COMPARE)
    rows, missing = compare_rows(compare_root)
    if rows:
        parts.append(table(["Corner", "Transistors (mV)", "Code", "Model (mV)", "Code", "Error (%)",
                            "Model at transistors' code (mV)"], rows))
    if missing:
        parts.append(f"\nNo model bench run was found for {', '.join(missing)} when this file was written, so "
                     f"those corners are not compared here.\n")
    parts.append(TEXT_TAIL)
    return "\n".join(parts) + "\n"


TEXT_HEAD = """\
Envelope model
==============

.. This file is written by benches/model_record.py through ``make model``. Edit the script, not
   this file.

The model follows the gate amplitude A of the oscillator through its whole calibration, which is
far too long for a transistor run with a real crystal. The crystal is a motional arm (Rm, Lm, Cm)
with C0 across the pins, and the amplifier is described by its fundamental output current. The
envelope obeys

.. math::

   \\frac{dA}{dt} = A\\,\\frac{R_{neg}(A, code) - R_m}{2 L_m},
   \\qquad R_{neg}(A, code) = \\left(K - \\frac{R_{loss}(code)}{g_m(code)}\\right) G_1,
   \\qquad G_1 = \\frac{I_1(A, code)}{A},

   K = \\frac{C_1 C_2}{\\omega^2 \\left(C_1 C_2 + C_0 (C_1 + C_2)\\right)^2}

with C0 = 3 pF and ω = 2π·16 MHz. G1 is the amplifier's describing-function transconductance,
which equals the small-signal gm at A → 0, where Rneg = K·gm − Rloss is the −Re Z of the .ac.
The loss is taken to scale with G1, because a fixed loss per code did not follow the
transistors (see the last section). A twin of the search (cauxo/model.py, ``SearchTwin``) follows
rtl/cauxo_search.sv clock by clock: code 31 until the synchronised ``above`` is first high, one
step down for each high sample at the end of a dwell, fine code 28 after coarse 7, one step back
and ``done`` at the first low sample, ``done`` at code 1, and ``weak`` after 16384 clocks without
``above``. It also follows the warm start and the monitor after ``done``. ``above`` is A against the detector's trip amplitude at each search clock. The
calibrated amplitude is the amplitude at which Rneg(A, code) = Rm at the code where the walk
stops. A full-Q crystal starts from its thermal motional current √(kT/Lm), which gives the gate
amplitude Im·C2 / (ω(C1C2 + C0(C1 + C2))).

Fit
---

Every parameter comes from block runs at the corner, which the ``model_sweep`` and ``model``
benches make before they run the model (benches/model.py). The fit of a corner is a JSON file in
the bench's run folder (model_fit.json), which the model reads back.

=====================  ==================================================================
Parameter              Block run
=====================  ==================================================================
I1(A, code)            DC transfer of the core (benches/model_core.spice) with xout held at
                       its operating level and xin ramped over vcm ± 0.9 V at 1 V/ms. The
                       fundamental of the output current for a sine about vcm is a Fourier
                       sum over 256 points.
C1, C2                 .ac of load, core, detector and slicer at coarse 10, each pin driven
                       in turn (benches/model_fit.spice), plus 1.5 pF of pin each
Rloss(code)            K·gm − (−Re Z), where −Re Z is from an .ac of core and load at the code
                       with C0 in place and no motional arm, as in the rneg bench, and gm is
                       I1/A at 1 mV
trip amplitude         falling trip of the detector (benches/model_det.spice), the det bench's
                       circuit and ramps over 0.70 to 0.15 V of amplitude
=====================  ==================================================================

The fitted values at the three corners follow, from the run ``{sweep}`` at each corner.

""".replace("{sweep}", SWEEP_COMMAND)

TEXT_CODES = """
Rloss falls with the code, about as gm does. Worked by hand at tt, the (gm·C0)² term of the
Pierce network, which K·gm leaves out, makes up about half of it at coarse 31 and a sixth at
coarse 10. The rest is the loss of the core's output conductance, Rf and the detector's input,
and whatever else separates the .ac from the DC transfer. The table gives some of the codes, from
the same runs.

"""

TEXT_STARTUP = """
Start-up and calibration
------------------------

With the full-Q crystal (Rm 80 Ω, Cm 7 fF, C0 3 pF) and dwell 4096 at 1 MHz, the model starts at
code 31 from thermal motion. Start-up is the time to 90% of the calibrated amplitude, and done is
the end of the whole calibration. The specification's stretch row asks for a start-up of at most
2 ms.

.. image:: plots/model_startup.png

"""

TEXT_MODES = """
Warm start and monitor
----------------------

The same crystal and dwell, started again from thermal motion with the cold walk's code as the
warm start, as after a power-down. The warm walk jumps to one code above the start code at the
first ``above`` and ends three dwells later, where the cold walk needs about twenty.

"""

TEXT_RISEN = """
Below, the crystal's Rm rises by half, from 80 to 120 Ω, just as the cold calibration ends. The
amplitude decays at the found code until the monitor sees two low samples in a row and restarts
at code 31 with the found code as the warm start. The warm walk then steps up from one above the
old code until ``above`` is high again. The change-to-done time runs from the old ``done`` to the
new one, and ``done`` low is how long ``done`` was low in between (zero when ``above`` came back
within 1024 search clocks of the restart).

"""

TEXT_SWEEP = """
Amplitude against crystal Rm
----------------------------

The same crystal with Rm from 10 to 80 Ω, dwell 4096 at 1 MHz. Margin is Rneg at the calibrated
code in the small-signal limit, over Rm. The window is 300 to 450 mV. The row ``model_window``
holds the model's calibrated amplitude to it for Rm 20 to 80 Ω at every corner, because the fine
range serves crystals down to 20 Ω and the row amplitude_low_esr meets 20 Ω on transistors.

.. image:: plots/model_amplitude_rm.png
"""

TEXT_COMPARE = """
Against the transistors
-----------------------

The ``model`` bench runs the osc deck at the corner (Q = 100 crystal, Rm 80 Ω, dwell 8 at 1 MHz)
and lets the transistors find their own code, then the model with the same crystal, dwell and
clock. Its figure amp_error_pct is the row model_amplitude (at most 10%). The table is read from
the run ``{compare}``, which covers every corner.

""".replace("{compare}", COMPARE_COMMAND)

TEXT_TAIL = """
Limits of the model
-------------------

The first form of the model kept Rloss in full at large amplitude, Rneg = K·G1 − Rloss(code).
In the model bench's run named above, made with that form, its own steady amplitude at the code
where the transistors stopped was 291.5, 277.7 and 300.3 mV at tt, ss_cold and ff_hot, against 365.0, 369.6 and 358.6 mV on transistors, so its walk stopped
three to seven codes higher (coarse 13, 20 and 10 against 10, 13 and 8). The calibrated
amplitudes still agreed within 6.3%, because the walk stops where the amplitude crosses the trip
whatever code that takes. With the loss scaled by G1, the same fits give the transistors' own
codes at all three corners. The last column of the table above is the model's steady amplitude at
the transistors' code, which is the direct test of Rneg(A, code).

The model bench takes the model's amplitude at ``done``, and the osc bench takes the transistors'
after the monitor's first sample, which steps the code up once when ``above`` is low at the found
code, as it can be inside the detector's hysteresis. Where the transistors take that step, their
code ends one above the model's and model_amplitude differs by about one step.

The scaling is found, not derived. Both the (gm·C0)² term and the phase of the pair's current
through its tail and mirror nodes grow with the transconductance, which is why a loss in
proportion to G1 follows the transistors better than a fixed one, but no run has split Rloss into
its parts. The margin in the sweep uses the small-signal −Re Z and so does not depend on the form.
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/model/spec/model_sweep",
                        help="folder of the model_sweep runs, one subfolder a corner")
    parser.add_argument("--compare", default="build/model_compare/spec/model",
                        help="folder of the model bench's runs, one subfolder a corner")
    parser.add_argument("--doc", default="doc/model.rst")
    parser.add_argument("--plots", default="doc/plots")
    parser.add_argument("--merged", default="build/model/fit.json")
    args = parser.parse_args(argv)
    try:
        Path(args.merged).parent.mkdir(parents=True, exist_ok=True)
        fits = gather(Path(args.runs), Path(args.merged))
        startup, sweep, modes = records(fits)
    except model.ModelError as error:
        print(f"model_record: {error}", file=sys.stderr)
        return 1
    plots = Path(args.plots)
    plots.mkdir(parents=True, exist_ok=True)
    plot_startup(startup, plots / "model_startup.png")
    plot_sweep(sweep, plots / "model_amplitude_rm.png")
    Path(args.doc).write_text(document(fits, startup, sweep, Path(args.compare), modes))
    for corner, rows in sweep.items():
        for row in rows:
            print(f"{corner} Rm {row['rm']:g}: {row['amplitude'] * 1e3:.1f} mV "
                  f"{code_name(row['fine'], row['code'])}, margin {row['margin']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
