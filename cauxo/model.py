"""Envelope model of the cauxo oscillator with a describing-function amplifier and its search twin."""

from __future__ import annotations

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
FREQUENCY = 16e6
OMEGA = 2 * math.pi * FREQUENCY
C0 = 3e-12
PIN_CAPACITANCE = 1.5e-12
FIT_VERSION = 1

# search logic, as rtl/cauxo_search.sv has it
CODE_FULL = 31
CODE_LAST_COARSE = 7
CODE_FIRST_FINE = 28
TIMEOUT_CLOCKS = 16384
TIMER_MASK = (1 << 14) - 1
UNIT_COARSE = 10e-6
UNIT_FINE = 2.5e-6
DWELL_CLOCKS = {0: 8, 1: 64, 2: 512, 3: 4096}
CODE_FIRST_COARSE = 8
WARM_FINE_LAST = 29
MONITOR_LOST_CLOCKS = 1024
BYPASS_SETTLE_CLOCKS = 128

FOURIER_POINTS = 256


class ModelError(ValueError):
    """Input that the model can't work from."""


class FitError(ModelError):
    """A fit file that is missing, garbled or lacks what is asked of it."""


# Loads

def coupling(c1: float, c2: float, c0: float = C0, omega: float = OMEGA) -> float:
    """K of Rneg = K gm for the Pierce network, in Ohm per siemens."""
    for name, value in (("C1", c1), ("C2", c2), ("C0", c0)):
        if not (math.isfinite(value) and value > 0):
            raise ModelError(f"{name} = {value!r} F is not a positive capacitance")
    return c1 * c2 / (omega ** 2 * (c1 * c2 + c0 * (c1 + c2)) ** 2)


def gate_from_motional(current: float, c1: float, c2: float, c0: float = C0,
                       omega: float = OMEGA) -> float:
    """Gate amplitude that a motional current drives into the loaded pins."""
    return current * c2 / (omega * (c1 * c2 + c0 * (c1 + c2)))


def thermal_current(lm: float, temp_c: float) -> float:
    """Motional current of the crystal's thermal noise, sqrt(kT/Lm)."""
    kelvin = temp_c + 273.15
    if not kelvin > 0:
        raise ModelError(f"temperature {temp_c!r} C is below absolute zero")
    return math.sqrt(BOLTZMANN * kelvin / lm)


# Describing function

def fundamental(vin, iout, center: float, amplitudes, points: int = FOURIER_POINTS) -> np.ndarray:
    """Fundamental of the core's output current for a sine of each amplitude on xin.

    vin, iout is the DC sweep (current out of the core into xout). The sign is turned so that an
    inverting amplifier gives a positive fundamental, I1 = gm A for small A.
    """
    vin = np.asarray(vin, dtype=float)
    iout = np.asarray(iout, dtype=float)
    if vin.ndim != 1 or vin.shape != iout.shape or len(vin) < 3:
        raise ModelError("DC sweep must be two equal one-dimensional arrays of at least 3 points")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(iout))):
        raise ModelError("DC sweep holds NaN or infinity")
    if np.any(np.diff(vin) <= 0):
        raise ModelError("DC sweep voltage must rise at every point")
    amplitudes = np.atleast_1d(np.asarray(amplitudes, dtype=float))
    if np.any(center - amplitudes < vin[0] - 1e-9) or np.any(center + amplitudes > vin[-1] + 1e-9):
        raise ModelError(f"a sine of {amplitudes.max():.3g} V about {center:.3g} V leaves the "
                         f"sweep ({vin[0]:.3g} to {vin[-1]:.3g} V)")
    phase = 2 * math.pi * np.arange(points) / points
    sine = np.sin(phase)
    drive = center + np.outer(amplitudes, sine)
    current = np.interp(drive, vin, iout)
    return -2.0 / points * current @ sine


# Crystal

@dataclass(frozen=True)
class Crystal:
    """Motional arm, with C0 across the pins."""
    rm: float
    lm: float
    cm: float
    c0: float = C0

    def __post_init__(self):
        for name in ("rm", "lm", "cm", "c0"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ModelError(f"crystal {name} = {value!r} must be a positive number")

    @classmethod
    def from_cm(cls, rm: float, cm: float, c0: float = C0) -> "Crystal":
        """A crystal whose series resonance sits at 16 MHz."""
        if not (math.isfinite(cm) and cm > 0):
            raise ModelError(f"crystal cm = {cm!r} must be a positive number")
        return cls(rm=rm, lm=1.0 / (OMEGA ** 2 * cm), cm=cm, c0=c0)

    @property
    def quality(self) -> float:
        return OMEGA * self.lm / self.rm

    @property
    def envelope_time(self) -> float:
        return 2 * self.lm / self.rm


# Fit of one corner

@dataclass
class CodeFit:
    fine: int
    code: int
    rneg_ac: float
    gm: float
    rloss: float
    i1: np.ndarray


@dataclass
class CornerFit:
    corner: str
    vdd: float
    temp: float
    c1: float
    c2: float
    trip: float
    amplitudes: np.ndarray
    codes: dict = field(default_factory=dict)
    run: str = ""
    extra: dict = field(default_factory=dict)

    @property
    def k(self) -> float:
        return coupling(self.c1, self.c2)

    def entry(self, code: int, fine: int) -> CodeFit:
        try:
            return self.codes[(int(fine), int(code))]
        except KeyError:
            raise FitError(f"fit of corner {self.corner} holds no {'fine' if fine else 'coarse'} "
                           f"code {code}") from None

    def i1(self, amplitude: float, code: int, fine: int) -> float:
        """I1(A, code), held at its last value past the table, where the pair is fully steered."""
        entry = self.entry(code, fine)
        grid = self.amplitudes
        if amplitude <= grid[0]:
            # small signal: gm at zero, blended into the table's first point
            share = max(amplitude, 0.0) / grid[0]
            return amplitude * (entry.gm * (1 - share) + entry.i1[0] / grid[0] * share)
        if amplitude >= grid[-1]:
            return float(entry.i1[-1])
        return float(np.interp(amplitude, grid, entry.i1))

    def rneg(self, amplitude: float, code: int, fine: int) -> float:
        """Rneg(A, code) = K G1 - Rloss(code) G1 / gm(code), with G1 = I1(A, code) / A."""
        entry = self.entry(code, fine)
        if amplitude <= 0:
            return self.k * entry.gm - entry.rloss
        return self.coupling_at(code, fine) * self.i1(amplitude, code, fine) / amplitude

    def coupling_at(self, code: int, fine: int) -> float:
        """K less the loss per siemens, K - Rloss / gm, which is -Re Z / gm of the .ac."""
        entry = self.entry(code, fine)
        return self.k - entry.rloss / entry.gm

    def rate_table(self, code: int, fine: int, crystal: Crystal) -> "_RateTable":
        return _RateTable(self, code, fine, crystal)

    def steady_amplitude(self, code: int, fine: int, rm: float) -> float:
        """Amplitude where Rneg(A, code) = Rm, zero where the code can't sustain the crystal."""
        _check_rm(rm)
        entry = self.entry(code, fine)
        if self.rneg(0.0, code, fine) <= rm:
            return 0.0
        grid = self.amplitudes
        coupling = self.coupling_at(code, fine)
        excess = coupling * entry.i1 / grid - rm
        if excess[-1] > 0:
            return coupling * float(entry.i1[-1]) / rm
        below = int(np.argmax(excess <= 0))
        if below == 0:
            low, high = 0.0, float(grid[0])
        else:
            low, high = float(grid[below - 1]), float(grid[below])
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self.rneg(middle, code, fine) > rm:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)


class _RateTable:
    """d ln A / dt at one code, on the fit's amplitude grid, for quick stepping."""

    def __init__(self, fit: CornerFit, code: int, fine: int, crystal: Crystal):
        entry = fit.entry(code, fine)
        self.step = float(fit.amplitudes[1] - fit.amplitudes[0])
        self.start = float(fit.amplitudes[0])
        self.scale = fit.coupling_at(code, fine) / (2 * crystal.lm)
        self.small = (fit.k * entry.gm - entry.rloss - crystal.rm) / (2 * crystal.lm)
        self.offset = crystal.rm / (2 * crystal.lm)
        self.gm_table = list(entry.i1 / fit.amplitudes)
        self.i1_last = float(entry.i1[-1])
        self.top = float(fit.amplitudes[-1])
        self.fit, self.code, self.fine, self.crystal = fit, code, fine, crystal

    def __call__(self, amplitude: float) -> float:
        if amplitude <= self.start:
            return (self.fit.rneg(amplitude, self.code, self.fine) - self.crystal.rm) / (2 * self.crystal.lm)
        if amplitude >= self.top:
            return self.scale * self.i1_last / amplitude - self.offset
        position = (amplitude - self.start) / self.step
        index = int(position)
        share = position - index
        gm = self.gm_table[index] * (1 - share) + self.gm_table[index + 1] * share
        return self.scale * gm - self.offset


def _check_rm(rm):
    if not (isinstance(rm, (int, float)) and math.isfinite(rm) and rm > 0):
        raise ModelError(f"motional resistance {rm!r} Ohm must be a positive number")


# Fit files

def fit_to_dict(fit: CornerFit) -> dict:
    return {
        "vdd": fit.vdd,
        "temp": fit.temp,
        "run": fit.run,
        "c1_farad": fit.c1,
        "c2_farad": fit.c2,
        "c0_farad": C0,
        "k_ohm_per_siemens": fit.k,
        "trip_amplitude_v": fit.trip,
        "amplitude_grid_v": [round(float(a), 6) for a in fit.amplitudes],
        "extra": fit.extra,
        "codes": [
            {
                "fine": entry.fine,
                "code": entry.code,
                "rneg_ac_ohm": entry.rneg_ac,
                "gm_siemens": entry.gm,
                "rloss_ohm": entry.rloss,
                "i1_amp": [float(f"{value:.6g}") for value in entry.i1],
            }
            for entry in fit.codes.values()
        ],
    }


def write_fit(path, fits: list[CornerFit]):
    data = {"version": FIT_VERSION, "corners": {fit.corner: fit_to_dict(fit) for fit in fits}}
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


def read_fit_file(path) -> dict:
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise FitError(f"{path}: no fit file") from None
    except json.JSONDecodeError as error:
        raise FitError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict) or data.get("version") != FIT_VERSION:
        raise FitError(f"{path}: not a model fit of version {FIT_VERSION}")
    if not isinstance(data.get("corners"), dict) or not data["corners"]:
        raise FitError(f"{path}: holds no corner")
    return data


def load_fit(path, corner: str) -> CornerFit:
    """The fit of one corner; a missing corner or field fails with its name."""
    data = read_fit_file(path)
    corners = data["corners"]
    if corner not in corners:
        raise FitError(f"{path}: no fit for corner {corner!r} (it holds {', '.join(sorted(corners))})")
    item = corners[corner]
    where = f"{path}, corner {corner}"
    try:
        amplitudes = np.asarray(item["amplitude_grid_v"], dtype=float)
        fit = CornerFit(corner=corner, vdd=float(item["vdd"]), temp=float(item["temp"]),
                        c1=float(item["c1_farad"]), c2=float(item["c2_farad"]),
                        trip=float(item["trip_amplitude_v"]), amplitudes=amplitudes,
                        run=str(item.get("run", "")), extra=dict(item.get("extra", {})))
        for code_item in item["codes"]:
            entry = CodeFit(fine=int(code_item["fine"]), code=int(code_item["code"]),
                            rneg_ac=float(code_item["rneg_ac_ohm"]), gm=float(code_item["gm_siemens"]),
                            rloss=float(code_item["rloss_ohm"]),
                            i1=np.asarray(code_item["i1_amp"], dtype=float))
            fit.codes[(entry.fine, entry.code)] = entry
    except KeyError as error:
        raise FitError(f"{where}: field {error.args[0]!r} is missing") from None
    except (TypeError, ValueError) as error:
        raise FitError(f"{where}: {error}") from None
    check_fit(fit, where)
    return fit


def check_fit(fit: CornerFit, where: str):
    grid = fit.amplitudes
    if grid.ndim != 1 or len(grid) < 3 or grid[0] <= 0 or np.any(np.diff(grid) <= 0):
        raise FitError(f"{where}: the amplitude grid must rise from above zero")
    if not np.allclose(np.diff(grid), grid[1] - grid[0], rtol=1e-3):
        raise FitError(f"{where}: the amplitude grid must be evenly spaced")
    if not 0 < fit.trip < fit.vdd:
        raise FitError(f"{where}: trip amplitude {fit.trip!r} V is out of range")
    coupling(fit.c1, fit.c2)
    wanted = {(fine, code) for fine in (0, 1) for code in range(1, CODE_FULL + 1)}
    missing = sorted(wanted - set(fit.codes))
    if missing:
        shown = ", ".join(f"{'fine' if fine else 'coarse'} {code}" for fine, code in missing[:4])
        raise FitError(f"{where}: codes missing ({shown}{' ...' if len(missing) > 4 else ''})")
    for entry in fit.codes.values():
        if entry.i1.shape != grid.shape or not np.all(np.isfinite(entry.i1)):
            raise FitError(f"{where}: I1 of code {entry.code} (fine {entry.fine}) does not fit the grid")
        if not (math.isfinite(entry.gm) and entry.gm > 0 and math.isfinite(entry.rloss)):
            raise FitError(f"{where}: gm {entry.gm!r} S or Rloss {entry.rloss!r} Ohm of code {entry.code} "
                           f"(fine {entry.fine}) is not usable")


# Search twin

class SearchTwin:
    """Clock-by-clock copy of the drive search of rtl/cauxo_search.sv, clock gate open."""

    START, WAIT, SETTLE, JUMPED, RISING, FALLING, WATCH, STOPPED = range(8)

    def __init__(self, dwell: int, warm: bool = False, start_code: int = 0, start_fine: bool = False,
                 bypass: bool = False):
        if dwell not in DWELL_CLOCKS:
            raise ModelError(f"dwell setting {dwell!r} must be 0 to 3")
        if not 0 <= start_code <= CODE_FULL:
            raise ModelError(f"start code {start_code!r} must be 0 to {CODE_FULL}")
        self.dwell = dwell
        self.mode = (bool(bypass), bool(warm), int(start_code), bool(start_fine))
        self.reset()

    def reset(self):
        self.above_meta = False
        self.above_sync = False
        self.phase = self.START
        self.timer = 0
        self.code = CODE_FULL
        self.fine = False
        self.done = False
        self.weak = False
        self.warm_code = 0
        self.warm_fine = False
        self.warm_start = False
        self.low_once = False
        self.settled = False

    @property
    def stopped(self) -> bool:
        """`done` or `weak`: the end of a calibration."""
        return self.done or self.weak

    @property
    def walking(self) -> bool:
        return self.phase in (self.JUMPED, self.RISING, self.FALLING, self.WATCH)

    @property
    def tail_current(self) -> float:
        return self.code * (UNIT_FINE if self.fine else UNIT_COARSE)

    def _warm_usable(self) -> bool:
        if self.warm_fine:
            return 0 < self.warm_code <= WARM_FINE_LAST
        return self.warm_code >= CODE_FIRST_COARSE

    def clock(self, above: bool):
        """One rising edge of clk with `above` as sampled there."""
        mask = DWELL_CLOCKS[self.dwell] - 1
        dwell_end = self.walking and (self.timer & mask) == mask
        above_sync = self.above_sync

        self.above_sync = self.above_meta
        self.above_meta = bool(above)

        if self.phase == self.STOPPED:
            return
        restart = dwell_end if self.walking else (self.phase == self.WAIT and above_sync)
        timer = self.timer
        self.timer = 0 if restart else (timer + 1) & TIMER_MASK

        if self.phase == self.START:
            bypass, self.warm_start, self.warm_code, self.warm_fine = self.mode
            if bypass:
                self.code = 0
                self.phase = self.SETTLE
            else:
                self.phase = self.WAIT
        elif self.phase == self.SETTLE:
            if timer == BYPASS_SETTLE_CLOCKS - 1:
                self.done = True
                self.phase = self.STOPPED
        elif self.phase == self.WAIT:
            if above_sync:
                if self.warm_start and self._warm_usable():
                    self.code = min(self.warm_code + 1, CODE_FULL)
                    self.fine = self.warm_fine
                    self.phase = self.JUMPED
                else:
                    self.phase = self.FALLING
            elif timer == TIMEOUT_CLOCKS - 1:
                self.weak = True
                self.phase = self.STOPPED
            elif timer == MONITOR_LOST_CLOCKS - 1:
                self.done = False
        elif self.phase == self.WATCH:
            if dwell_end:
                if above_sync:
                    self.low_once = False
                    self.settled = True
                elif not self.settled:
                    # the first low sample after a walk steps up once more, out of the hysteresis
                    self.settled = True
                    if self.code != CODE_FULL:
                        self.code += 1
                    elif self.fine:
                        self.fine, self.code = False, CODE_FIRST_COARSE
                    else:
                        self.low_once = True
                elif not self.low_once:
                    self.low_once = True
                else:
                    self.low_once = False
                    self.warm_code, self.warm_fine, self.warm_start = self.code, self.fine, True
                    self.code, self.fine = CODE_FULL, False
                    self.phase = self.WAIT
        else:
            self.settled = False
            if dwell_end:
                self._walk(above_sync)

    def _walk(self, above_sync: bool):
        if above_sync and self.phase == self.RISING:
            self.done = True
            self.phase = self.WATCH
        elif above_sync:
            self.phase = self.FALLING
            if not self.fine and self.code == CODE_LAST_COARSE:
                self.fine = True
                self.code = CODE_FIRST_FINE
            elif self.code == 1:
                self.done = True
                self.phase = self.WATCH
            else:
                self.code -= 1
        elif self.phase == self.FALLING:
            if self.code != CODE_FULL:
                self.code += 1
            self.done = True
            self.phase = self.WATCH
        elif self.code != CODE_FULL:
            self.code += 1
            self.phase = self.RISING
        elif self.fine:
            self.fine = False
            self.code = CODE_FIRST_COARSE
            self.phase = self.RISING
        else:
            self.warm_start = False
            self.phase = self.WAIT


# Envelope

def step_log_amplitude(rate, log_amplitude: float, duration: float, substeps: int) -> float:
    """d ln A / dt = rate(A) over one interval, by RK4."""
    h = duration / substeps
    y = log_amplitude
    for _ in range(substeps):
        k1 = rate(math.exp(y))
        k2 = rate(math.exp(y + 0.5 * h * k1))
        k3 = rate(math.exp(y + 0.5 * h * k2))
        k4 = rate(math.exp(y + h * k3))
        y += h * (k1 + 2 * k2 + 2 * k3 + k4) / 6
    return y


@dataclass
class Calibration:
    crystal: Crystal
    dwell: int
    clock_hz: float
    start_amplitude: float
    times: np.ndarray
    amplitudes: np.ndarray
    codes: np.ndarray
    fines: np.ndarray
    code: int
    fine: int
    done: bool
    weak: bool
    done_time: float
    amplitude: float
    twin: SearchTwin | None = None

    def time_to(self, level: float) -> float:
        """First time the envelope reaches a level, NaN if it never does."""
        above = np.nonzero(self.amplitudes >= level)[0]
        return float(self.times[above[0]]) if len(above) else math.nan

    @property
    def startup_time(self) -> float:
        """From the start to 90% of the calibrated amplitude."""
        return self.time_to(0.9 * self.amplitude)


def _evolve(fit: CornerFit, crystal: Crystal, twin: SearchTwin, amplitude: float, clock_hz: float,
            limit: int, finished) -> tuple[list, int | None]:
    """Envelope and twin clock by clock until finished(twin) or the limit; `above` is the envelope
    against the detector's trip amplitude at each search clock."""
    period = 1.0 / clock_hz
    slowest = 0.2 * crystal.envelope_time
    tables = {}
    log_amplitude = math.log(amplitude)
    trace = []
    for clock in range(1, limit + 1):
        twin.clock(math.exp(log_amplitude) > fit.trip)
        key = (twin.code, int(twin.fine))
        if key not in tables:
            tables[key] = fit.rate_table(twin.code, int(twin.fine), crystal)
        rate = tables[key]
        speed = abs(rate(math.exp(log_amplitude)))
        substeps = max(1, math.ceil(period / slowest), math.ceil(period * speed / 0.05))
        log_amplitude = step_log_amplitude(rate, log_amplitude, period, substeps)
        trace.append((clock * period, math.exp(log_amplitude), twin.code, int(twin.fine)))
        if finished(twin):
            return trace, clock
    return trace, None


def _calibration(fit, crystal, twin, dwell, clock_hz, start_amplitude, trace, end_clock, offset=0.0):
    times = np.asarray([offset] + [offset + row[0] for row in trace])
    amplitudes = np.asarray([start_amplitude] + [row[1] for row in trace])
    codes = np.asarray([trace[0][2] if trace else twin.code] + [row[2] for row in trace])
    fines = np.asarray([trace[0][3] if trace else int(twin.fine)] + [row[3] for row in trace])
    settled = twin.done and not twin.weak
    steady = fit.steady_amplitude(twin.code, int(twin.fine), crystal.rm) if settled else math.nan
    done_time = offset + end_clock / clock_hz if (settled and end_clock) else math.nan
    return Calibration(
        crystal=crystal, dwell=dwell, clock_hz=clock_hz, start_amplitude=start_amplitude,
        times=times, amplitudes=amplitudes, codes=codes, fines=fines, code=twin.code,
        fine=int(twin.fine), done=twin.done, weak=twin.weak, done_time=done_time, amplitude=steady,
        twin=twin)


def _check_clock(clock_hz: float):
    if not (math.isfinite(clock_hz) and clock_hz > 0):
        raise ModelError(f"search clock {clock_hz!r} Hz must be positive")


def calibrate(fit: CornerFit, crystal: Crystal, dwell: int, clock_hz: float,
              start_amplitude: float | None = None, warm: tuple[int, int] | None = None) -> Calibration:
    """The envelope and the search twin from reset until `done` or `weak`.

    The crystal starts from its thermal motional current unless a start amplitude is given. With
    warm = (code, fine) the search starts warm from that code, as after a power-down.
    """
    _check_clock(clock_hz)
    if start_amplitude is None:
        start_amplitude = gate_from_motional(thermal_current(crystal.lm, fit.temp), fit.c1, fit.c2, crystal.c0)
    if not (math.isfinite(start_amplitude) and start_amplitude > 0):
        raise ModelError(f"start amplitude {start_amplitude!r} V must be positive")

    if warm is None:
        twin = SearchTwin(dwell)
    else:
        twin = SearchTwin(dwell, warm=True, start_code=warm[0], start_fine=bool(warm[1]))
    limit = TIMEOUT_CLOCKS + (CODE_FULL + CODE_FIRST_FINE + 4) * DWELL_CLOCKS[dwell] + 4
    trace, end_clock = _evolve(fit, crystal, twin, start_amplitude, clock_hz, limit,
                               lambda search: search.stopped)
    return _calibration(fit, crystal, twin, dwell, clock_hz, start_amplitude, trace, end_clock)


def recalibrate(fit: CornerFit, calibration: Calibration, crystal: Crystal) -> tuple[Calibration, float]:
    """The monitor after a calibration whose crystal turns into another one at `done`.

    The twin and the envelope go on from the end of the calibration with the new crystal until
    the monitor's restart has ended in `done` again, or in `weak`. Returns that run, with times
    counted from reset, and the time during which `done` was low.
    """
    twin = calibration.twin
    if twin is None or not calibration.done:
        raise ModelError("a recalibration starts from a finished calibration")
    dwell, clock_hz = calibration.dwell, calibration.clock_hz
    restarted = {"seen": False, "low_clocks": 0}

    def finished(search: SearchTwin) -> bool:
        if search.phase == SearchTwin.WAIT:
            restarted["seen"] = True
        if not search.done:
            restarted["low_clocks"] += 1
        return search.weak or (restarted["seen"] and search.done and search.phase == SearchTwin.WATCH)

    limit = 2 * TIMEOUT_CLOCKS + (CODE_FULL + CODE_FIRST_FINE + 8) * DWELL_CLOCKS[dwell]
    start = float(calibration.amplitudes[-1])
    offset = float(calibration.times[-1])
    trace, end_clock = _evolve(fit, crystal, twin, start, clock_hz, limit, finished)
    run = _calibration(fit, crystal, twin, dwell, clock_hz, start, trace, end_clock, offset)
    if end_clock is None:
        run.done = False
    return run, restarted["low_clocks"] / clock_hz


def margin(fit: CornerFit, code: int, fine: int, rm: float) -> float:
    """Small-signal Rneg at a code over the crystal's Rm."""
    _check_rm(rm)
    return fit.rneg(0.0, code, fine) / rm
