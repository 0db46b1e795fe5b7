"""Block runs for the envelope model: decks, ngspice, and the fit of one corner."""

from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from . import model
from .post import read_figures
from .rawfile import read_raw

ROOT = Path(__file__).resolve().parent.parent
FIT_DECK = ROOT / "benches" / "model_fit.spice"
CORE_DECK = ROOT / "benches" / "model_core.spice"
TRIP_DECK = ROOT / "benches" / "model_det.spice"
OSC_DECK = ROOT / "benches" / "osc.spice"

# ramp of xin over vcm +- 0.9 V, as benches/model_core.spice has it, and the amplitude grid
VCM = 0.9
RAMP_STEP = 5e-6
RAMP_TIME = 1.8e-3
AMPLITUDE_STEP = 0.01
AMPLITUDE_TOP = 0.85
SMALL_AMPLITUDE = 1e-3

# code at which the node capacitances are read, near the middle of the calibrated codes
NODE_CODE = (0, 10)

# xin and xout sit within this of vcm at every code, through Rf and the core's offset
OPERATING_WINDOW = 0.2

CODE_LINES = 6
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", re.IGNORECASE)


class BlockRunError(RuntimeError):
    """A block run that failed or left no usable result."""


class Corner:
    """The corner signoff runs the bench at, from its environment."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [name for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR",
                                     "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not environ.get(name)]
        if missing:
            raise BlockRunError(f"not run by signoff: {', '.join(missing)} not set")
        self.name = environ["SIGNOFF_CORNER"]
        try:
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
        except ValueError:
            raise BlockRunError(f"SIGNOFF_VDD={environ['SIGNOFF_VDD']!r} or "
                                f"SIGNOFF_TEMP={environ['SIGNOFF_TEMP']!r} is not a number") from None
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])


# Decks

def compose(body_path: Path, corner: Corner, control: str = "") -> str:
    """A deck's title line, then the corner's models and cells, then its own lines."""
    lines = Path(body_path).read_text().splitlines()
    if not lines:
        raise BlockRunError(f"{body_path} is empty")
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    if ".end" in [line.strip().lower() for line in lines[-3:]] and control:
        raise BlockRunError(f"{body_path} ends with .end, so no control block can follow it")
    return (f"{lines[0]}\n.include {corner.header}\n.include {corner.netlist}\n{body}\n{control}\n"
            + (".end\n" if control else ""))


def run_ngspice(deck: str, folder: Path, name: str) -> Path:
    """Run one deck in batch mode; any error in its log fails the run."""
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    with open(log_path, "w") as log:
        status = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    text = log_path.read_text(errors="replace")
    errors = [line for line in text.splitlines() if FAILURE.search(line)]
    if status != 0 or errors:
        shown = "; ".join(errors[:3]) or f"exit status {status}"
        raise BlockRunError(f"ngspice run {name} failed ({shown}), see {log_path}")
    return log_path


# Detector

def trip_amplitude(corner: Corner) -> tuple[float, Path]:
    """Falling trip of the detector by the det bench's method, in V of gate amplitude."""
    log = run_ngspice(compose(TRIP_DECK, corner), corner.folder, "model_det")
    figures = read_figures(log, BlockRunError)
    if "trip_mv" not in figures:
        raise BlockRunError(f"{log} prints no trip_mv")
    return figures["trip_mv"] / 1000.0, log


# Core, load and node capacitances

def fit_codes() -> list[tuple[int, int]]:
    """(fine, code) for every code the search can hold: coarse 31 to 1, fine 31 to 1.

    A walk enters the fine range at fine 28, and the monitor's step after it or a warm up-walk
    goes on to fine 29 to 31.
    """
    return ([(0, code) for code in range(model.CODE_FULL, 0, -1)]
            + [(1, code) for code in range(model.CODE_FULL, 0, -1)])


def _code_lines(fine: int, code: int) -> list[str]:
    lines = []
    for bit in range(CODE_LINES):
        level = fine if bit == 5 else (code >> bit) & 1
        lines.append(f"alter rhi{bit} = {1 if level else 1e12:g}")
        lines.append(f"alter rlo{bit} = {1e12 if level else 1:g}")
    return lines


def fit_control(codes) -> str:
    """Operating point and .ac of the network at each code, and the node admittances once."""
    lines = [".control", "set appendwrite", "save all"]
    for fine, code in codes:
        lines.append(f"* {'fine' if fine else 'coarse'} {code}")
        lines += _code_lines(fine, code)
        lines += [
            "op",
            # a false point is solved again with a 1 GOhm shunt, as in the rneg bench, and the
            # check in fit_corner still fails one that stays false
            f"if abs(v(xin) - v(vcm)) > {OPERATING_WINDOW:g} or abs(v(xout) - v(vcm)) > {OPERATING_WINDOW:g}",
            "  option rshunt=1e9",
            "  op",
            "  option rshunt=1e12",
            "end",
            "let xin_dc = v(xin)",
            "let xout_dc = v(xout)",
            "alter vxin_node dc = $&xin_dc",
            "alter vxout_node dc = $&xout_dc",
            "write fit_op.raw v(xin) v(xout) v(vcm)",
            "ac lin 3 15.9meg 16.1meg",
            "write fit_ac.raw v(xin) v(xout)",
        ]
        if (fine, code) == NODE_CODE:
            # one source at a time, so that each admittance is read alone
            lines.append("alter @iac[acmag] = 0")
            for node in ("xin", "xout"):
                lines += [
                    f"alter @v{node}_node[acmag] = 1",
                    f"alter @v{node}_alone[acmag] = 1",
                    "ac lin 3 15.9meg 16.1meg",
                    f"write fit_node.raw i(v{node}_node) i(v{node}_alone)",
                    f"alter @v{node}_node[acmag] = 0",
                    f"alter @v{node}_alone[acmag] = 0",
                ]
            lines.append("alter @iac[acmag] = 1")
    lines.append(".endc")
    return "\n".join(lines)


def core_control(codes, xout_levels) -> str:
    """Ramp of xin at each code, xout held where the network's operating point put it."""
    lines = [".control", "set appendwrite"]
    for (fine, code), level in zip(codes, xout_levels):
        lines.append(f"* {'fine' if fine else 'coarse'} {code}")
        lines += _code_lines(fine, code)
        lines += [
            f"alter vxout_hold dc = {level:.6f}",
            f"tran {RAMP_STEP:g} {RAMP_TIME:g}",
            "write fit_dc.raw v(xin_sweep) i(vxout_hold)",
        ]
    lines.append(".endc")
    return "\n".join(lines)


def _plots(path: Path, count: int, what: str):
    if not path.exists():
        raise BlockRunError(f"{path}: the fit run wrote no {what}")
    plots = read_raw(path)
    if len(plots) != count:
        raise BlockRunError(f"{path}: {len(plots)} plots of {what}, {count} expected")
    return plots


def _middle(plot, name):
    values = plot[name]
    return values[len(values) // 2]


def _ramp(plot, fine, code):
    """The ramp as a sweep: xin rising at every point, from one rail of the sweep to the other."""
    vin = np.real(plot["v(xin_sweep)"])
    iout = np.real(plot["i(vxout_hold)"])
    keep = np.concatenate([[True], np.diff(vin) > 0])
    vin, iout = vin[keep], iout[keep]
    if vin[0] > VCM - AMPLITUDE_TOP or vin[-1] < VCM + AMPLITUDE_TOP:
        raise BlockRunError(f"the ramp at {'fine' if fine else 'coarse'} code {code} covers only "
                            f"{vin[0]:.3g} to {vin[-1]:.3g} V")
    return vin, iout


def describing_function(vin, iout, amplitudes):
    """I1 on the amplitude grid and gm, the small-signal limit of I1/A, from one DC sweep."""
    i1 = model.fundamental(vin, iout, VCM, amplitudes)
    gm = float(model.fundamental(vin, iout, VCM, [SMALL_AMPLITUDE])[0]) / SMALL_AMPLITUDE
    return i1, gm


def fit_corner(corner: Corner, trip: float, run: str = "") -> model.CornerFit:
    """Run the fit deck at the corner and fit the model to it."""
    codes = fit_codes()
    for name in ("fit_op.raw", "fit_ac.raw", "fit_dc.raw", "fit_node.raw"):
        (corner.folder / name).unlink(missing_ok=True)
    run_ngspice(compose(FIT_DECK, corner, fit_control(codes)), corner.folder, "model_fit")
    ops = _plots(corner.folder / "fit_op.raw", len(codes), "operating points")
    acs = _plots(corner.folder / "fit_ac.raw", len(codes), ".ac results")
    nodes = _plots(corner.folder / "fit_node.raw", 2, "node admittances")
    xout_levels = []
    for (fine, code), op in zip(codes, ops):
        levels = {name: float(np.real(op[f"v({name})"][0])) for name in ("xin", "xout", "vcm")}
        if any(abs(levels[name] - levels["vcm"]) > OPERATING_WINDOW for name in ("xin", "xout")):
            raise BlockRunError(f"false operating point at {'fine' if fine else 'coarse'} code {code}: "
                                f"xin {levels['xin']:.4g} V, xout {levels['xout']:.4g} V, vcm {levels['vcm']:.4g} V")
        xout_levels.append(levels["xout"])

    run_ngspice(compose(CORE_DECK, corner, core_control(codes, xout_levels)), corner.folder, "model_core")
    dcs = _plots(corner.folder / "fit_dc.raw", len(codes), "DC sweeps")

    # node capacitances at NODE_CODE
    def capacitance(plot, name):
        return float(np.imag(-_middle(plot, name))) / model.OMEGA

    blocks_xin = capacitance(nodes[0], "i(vxin_node)")
    mim_xin = capacitance(nodes[0], "i(vxin_alone)")
    blocks_xout = capacitance(nodes[1], "i(vxout_node)")
    mim_xout = capacitance(nodes[1], "i(vxout_alone)")
    c1 = blocks_xin + model.PIN_CAPACITANCE
    c2 = blocks_xout + model.PIN_CAPACITANCE
    k = model.coupling(c1, c2)

    amplitudes = np.arange(1, int(round(AMPLITUDE_TOP / AMPLITUDE_STEP)) + 1) * AMPLITUDE_STEP
    fit = model.CornerFit(corner=corner.name, vdd=corner.vdd, temp=corner.temp, c1=c1, c2=c2,
                          trip=trip, amplitudes=amplitudes, run=run)
    for (fine, code), ac, dc in zip(codes, acs, dcs):
        rneg_ac = -float(np.real(_middle(ac, "v(xin)") - _middle(ac, "v(xout)")))
        vin, iout = _ramp(dc, fine, code)
        i1, gm = describing_function(vin, iout, amplitudes)
        entry = model.CodeFit(fine=fine, code=code, rneg_ac=rneg_ac, gm=gm, rloss=k * gm - rneg_ac, i1=i1)
        fit.codes[(fine, code)] = entry
    fit.extra = {
        "load_mim_xin_farad": mim_xin,
        "load_mim_xout_farad": mim_xout,
        "blocks_xin_farad": blocks_xin,
        "blocks_xout_farad": blocks_xout,
        "pin_farad": model.PIN_CAPACITANCE,
        "xout_dc_min_v": min(xout_levels),
        "xout_dc_max_v": max(xout_levels),
        "node_code": list(NODE_CODE),
    }
    model.check_fit(fit, f"fit of corner {corner.name}")
    return fit


# Transistor oscillator

def osc_crystal() -> model.Crystal:
    """The Q = 100 crystal of the osc deck, read from its .param line."""
    text = OSC_DECK.read_text()
    match = re.search(r"^\.param\s+(.*\brm_ohm=.*)$", text, re.MULTILINE)
    if not match:
        raise BlockRunError(f"{OSC_DECK} has no .param line with rm_ohm, lm_henry and cm_farad")
    values = dict(re.findall(r"(\w+)=(\S+)", match.group(1)))
    try:
        return model.Crystal(rm=spice_number(values["rm_ohm"]), lm=spice_number(values["lm_henry"]),
                             cm=spice_number(values["cm_farad"]))
    except KeyError as error:
        raise BlockRunError(f"{OSC_DECK}: .param line lacks {error.args[0]}") from None


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15}


def spice_number(text: str) -> float:
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise BlockRunError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


def run_osc(corner: Corner) -> Path:
    """The osc deck as it stands, at the corner; returns its raw file."""
    raw = corner.folder / "osc.raw"
    raw.unlink(missing_ok=True)
    run_ngspice(compose(OSC_DECK, corner), corner.folder, "model_osc")
    if not raw.exists():
        raise BlockRunError(f"the osc run wrote no {raw}")
    return raw
