import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from cauxo import measure
from cauxo.measure import MeasureError
from cauxo.rawfile import read_plot
from synthetic import F_OSC, clock, sine

PERIOD = 1 / F_OSC
CASES = Path(__file__).resolve().parent / "cases"


# Crossings

def test_crossings_of_a_sine_land_on_the_known_phases():
    t, x = sine(phase=0.0)
    rising = measure.crossings(t, x, 0.9, rising=True)
    falling = measure.crossings(t, x, 0.9, rising=False)
    assert np.allclose(rising, np.arange(1, len(rising) + 1) * PERIOD, atol=PERIOD / 500)
    assert np.allclose(falling, (np.arange(len(falling)) + 0.5) * PERIOD, atol=PERIOD / 500)


def test_crossings_interpolate_between_samples():
    times = measure.crossings([0.0, 1.0, 2.0], [0.0, 4.0, 0.0], 1.0, rising=True)
    assert times == pytest.approx([0.25])
    times = measure.crossings([0.0, 1.0, 2.0], [0.0, 4.0, 0.0], 1.0, rising=False)
    assert times == pytest.approx([1.75])


# Amplitude

def test_peak_amplitude_of_a_known_sine():
    t, x = sine(amplitude=0.37, center=0.9)
    assert measure.peak_amplitude(t, x) == pytest.approx(0.37, rel=1e-3)


def test_peak_amplitude_with_uneven_steps():
    rng = np.random.default_rng(7)
    t = np.sort(rng.uniform(0, 40 * PERIOD, 1500))
    x = 0.9 + 0.37 * np.sin(2 * np.pi * F_OSC * t + 0.3)
    assert measure.peak_amplitude(t, x) == pytest.approx(0.37, rel=2e-3)


def test_peak_amplitude_uses_the_window_only():
    t, x = sine(amplitude=0.37, cycles=40)
    x = np.where(t < 20 * PERIOD, 0.9 + 2 * (x - 0.9), x)
    assert measure.peak_amplitude(t, x, (21 * PERIOD, t[-1])) == pytest.approx(0.37, rel=1e-3)
    assert measure.peak_amplitude(t, x, (0, 19 * PERIOD)) == pytest.approx(0.74, rel=1e-3)


def test_cycle_peaks_count_whole_cycles():
    t, x = sine(cycles=40, phase=0.3)
    assert len(measure.cycle_peaks(t, x)) == 39


def test_envelope_variation_of_a_known_ripple():
    t = np.arange(400 * 32 + 1) / (32 * F_OSC)
    envelope = 0.37 * (1 + 0.02 * np.sin(2 * np.pi * 80e3 * t))
    x = 0.9 + envelope * np.sin(2 * np.pi * F_OSC * t)
    assert measure.envelope_variation_pct(t, x) == pytest.approx(4.0, abs=0.05)


def test_envelope_variation_of_a_clean_sine_is_near_zero():
    t, x = sine()
    assert measure.envelope_variation_pct(t, x) < 0.05


# Start-up

def test_startup_of_an_exponentially_growing_sine():
    tau, start, level = 2e-6, 3e-3, 0.3
    t = np.arange(int(20e-6 * F_OSC * 32)) / (32 * F_OSC)
    x = 0.9 + np.minimum(start * np.exp(t / tau), 0.4) * np.sin(2 * np.pi * F_OSC * t)
    answer = tau * np.log(level / start)
    assert measure.startup_time(t, x, level, 0.9) == pytest.approx(answer, abs=PERIOD)


def test_startup_that_never_reaches_the_level_fails():
    t, x = sine(amplitude=0.2)
    with pytest.raises(MeasureError, match="never reaches"):
        measure.startup_time(t, x, 0.3, 0.9)


# Clock

@pytest.mark.parametrize("duty", [0.42, 0.58])
def test_duty_of_a_known_clock(duty):
    t, _ = sine(cycles=40)
    clk = clock(t, duty)
    assert measure.duty_pct(t, clk, 0.9) == pytest.approx(100 * duty, abs=0.1)


def test_duty_tells_high_from_low():
    t, _ = sine(cycles=40)
    clk = clock(t, 0.42)
    assert measure.duty_pct(t, clk, 0.9) == pytest.approx(42, abs=0.1)
    assert measure.duty_pct(t, 1.8 - clk, 0.9) == pytest.approx(58, abs=0.1)


def test_duty_fails_on_a_glitching_clock():
    t, _ = sine(cycles=40)
    clk = clock(t, 0.5)
    clk[(t > 10.2 * PERIOD) & (t < 10.3 * PERIOD)] = 0.0
    with pytest.raises(MeasureError, match="median period"):
        measure.duty_pct(t, clk, 0.9)


def test_frequency_of_a_known_clock():
    t, _ = sine(cycles=40)
    assert measure.frequency(t, clock(t, 0.5), 0.9) == pytest.approx(16e6, rel=1e-6)
    assert measure.frequency(t, clock(t, 0.5, frequency=8e6), 0.9) == pytest.approx(8e6, rel=1e-6)


def test_whole_cycles_span_first_to_last_rise():
    t, _ = sine(cycles=40)
    first, last = measure.whole_cycles(t, clock(t, 0.5), 0.9, (2.5 * PERIOD, 10.5 * PERIOD))
    assert first == pytest.approx(3 * PERIOD, rel=1e-6)
    assert last == pytest.approx(10 * PERIOD, rel=1e-6)


# Averages

def test_mean_over_a_window_interpolates_its_edges():
    t = np.array([0.0, 0.3, 1.0])
    assert measure.mean_over(t, t) == pytest.approx(0.5)
    assert measure.mean_over(t, t, (0.1, 0.7)) == pytest.approx(0.4)
    assert measure.mean_over(t, 3 * t - 1, (0.1, 0.7)) == pytest.approx(0.2)


def test_mean_over_whole_cycles_drops_the_ripple():
    t, x = sine(amplitude=30e-6, center=-250e-6, phase=0.7)
    assert measure.mean_over(t, x, (PERIOD, 30 * PERIOD)) == pytest.approx(-250e-6, rel=1e-6)


# Worst case

@pytest.mark.parametrize("values, low, high, answer", [
    ([0.32, 0.44, 0.38], 0.30, 0.45, 0.44),
    ([0.28, 0.46, 0.38], 0.30, 0.45, 0.28),
    ([0.31, 0.47], 0.30, 0.45, 0.47),
    ([412.0, 405.0, 530.0], 400, None, 405.0),
    ([48.0, 56.0, 51.0], None, 55, 56.0),
    ([0.35, 0.40], 0.30, 0.45, 0.35),
])
def test_worst_is_independent_of_order(values, low, high, answer):
    assert measure.worst(values, low, high) == answer
    assert measure.worst(values[::-1], low, high) == answer


def test_worst_needs_a_bound_and_clean_values():
    with pytest.raises(MeasureError):
        measure.worst([1.0, 2.0])
    with pytest.raises(MeasureError):
        measure.worst([], 0, 1)
    with pytest.raises(MeasureError):
        measure.worst([0.5, float("nan")], 0, 1)
    with pytest.raises(MeasureError):
        measure.worst([0.5], 1, 0)


# Bad input

@pytest.mark.parametrize("function", [
    lambda t, x: measure.peak_amplitude(t, x),
    lambda t, x: measure.envelope_variation_pct(t, x),
    lambda t, x: measure.duty_pct(t, x, 0.9),
    lambda t, x: measure.frequency(t, x, 0.9),
    lambda t, x: measure.mean_over(t, x),
    lambda t, x: measure.startup_time(t, x, 0.3, 0.9),
])
def test_every_measure_rejects_bad_input(function):
    t, x = sine()
    with pytest.raises(MeasureError, match="empty"):
        function([], [])
    broken = x.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        function(t, broken)
    shuffled = t.copy()
    shuffled[[100, 101]] = shuffled[[101, 100]]
    with pytest.raises(MeasureError, match="not sorted"):
        function(shuffled, x)
    with pytest.raises(MeasureError, match="points"):
        function(t[:-1], x)


@pytest.mark.parametrize("function", [
    lambda t, x, w: measure.peak_amplitude(t, x, w),
    lambda t, x, w: measure.envelope_variation_pct(t, x, w),
    lambda t, x, w: measure.duty_pct(t, clock(t, 0.5), 0.9, w),
    lambda t, x, w: measure.frequency(t, clock(t, 0.5), 0.9, w),
])
def test_a_window_of_too_few_cycles_fails(function):
    t, x = sine()
    with pytest.raises(MeasureError, match="at least 2"):
        function(t, x, (10 * PERIOD, 11.5 * PERIOD))


def test_a_window_outside_the_record_fails():
    t, x = sine()
    with pytest.raises(MeasureError, match="outside the record"):
        measure.peak_amplitude(t, x, (t[-1] / 2, 2 * t[-1]))
    with pytest.raises(MeasureError, match="empty"):
        measure.peak_amplitude(t, x, (t[-1] / 2, t[-1] / 4))


# ngspice's own time steps

def test_measures_on_waveforms_written_by_ngspice(tmp_path):
    """Runs tests/cases/waves.cir through the ngspice on PATH; a missing ngspice fails."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shutil.copy(CASES / "waves.cir", tmp_path)
    subprocess.run(["ngspice", "-b", "waves.cir"], cwd=tmp_path, check=True,
                   capture_output=True, timeout=60)
    plot = read_plot(tmp_path / "waves.raw")
    t = plot.scale
    window = (1e-6, t[-1])

    assert measure.startup_time(t, plot["grow"], 0.3, 0.9) == pytest.approx(2e-6 * np.log(100), abs=PERIOD)
    assert measure.peak_amplitude(t, plot["steady"], window) == pytest.approx(0.37, rel=1e-3)
    assert measure.duty_pct(t, plot["clk"], 0.9, window) == pytest.approx(46.8, abs=0.05)
    assert measure.frequency(t, plot["clk"], 0.9, window) == pytest.approx(16e6, rel=1e-6)
