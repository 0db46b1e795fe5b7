import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cauxo import slicer
from cauxo.measure import MeasureError
from cauxo.rawfile import Plot, RawFileError, Variable, write_raw
from synthetic import F_OSC, clock

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "slicer_post.py"
FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+)$")


def slicer_run(path, duty=0.5, vdd=1.8, stop=1.5e-6, per_cycle=64, glitch_at=None, name="v(clk_out)",
               own=18e-6, bias=5e-6, currents=("i(vslc)", "i(vislc)")):
    """Raw file shaped like a slicer run: a clock of known duty after 0.2 us of idle high.

    The slicer's own supply draws `own` with a 16 MHz ripple and 60 uA until 0.4 us, and the bias
    current is `bias`.
    """
    t = np.arange(int(round(stop * F_OSC * per_cycle)) + 1) / (per_cycle * F_OSC)
    clk = np.where(t < 0.2e-6, vdd, clock(t, duty, vdd=vdd))
    if glitch_at is not None:
        clk = np.where((t > glitch_at) & (t < glitch_at + 4e-9), 0.0, clk)
    supply = np.where(t < 0.4e-6, -60e-6, -(own + 15e-6 * np.sin(2 * np.pi * F_OSC * t + 1.0)))
    vectors = {"time": t, name: clk, currents[0]: supply, currents[1]: np.full_like(t, bias)}
    plot = Plot(
        title="synthetic slicer run",
        plotname="Transient Analysis",
        flags=["real"],
        variables=[Variable("time", "time"), Variable(name, "voltage"),
                   Variable(currents[0], "current"), Variable(currents[1], "current")],
        vectors=vectors,
    )
    write_raw(path, [plot])
    return plot


def _run(env_extra=None, args=()):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(env_extra or {})
    return subprocess.run([sys.executable, str(SCRIPT), *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("duty", [0.46, 0.50, 0.54])
def test_duty_of_a_known_clock(tmp_path, duty):
    slicer_run(tmp_path / "slicer.raw", duty=duty)
    values = slicer.figures(tmp_path / "slicer.raw", 1.8)
    assert values["duty_pct"] == pytest.approx(100 * duty, abs=0.05)


def test_current_of_a_known_run(tmp_path):
    # own supply and bias current add, each with its sign as ngspice writes it
    slicer_run(tmp_path / "slicer.raw", own=18e-6, bias=5e-6)
    assert slicer.figures(tmp_path / "slicer.raw", 1.8)["idd_ua"] == pytest.approx(23.0, abs=0.05)
    slicer_run(tmp_path / "slicer.raw", own=9e-6, bias=2.5e-6)
    assert slicer.figures(tmp_path / "slicer.raw", 1.8)["idd_ua"] == pytest.approx(11.5, abs=0.05)


def test_missing_current_fails(tmp_path):
    slicer_run(tmp_path / "slicer.raw", currents=("i(vsup)", "i(vislc)"))
    with pytest.raises(slicer.SlicerBenchError, match="lacks i\\(vslc\\)"):
        slicer.figures(tmp_path / "slicer.raw", 1.8)


def test_idle_start_is_left_out(tmp_path):
    # the first 0.2 us hold the clock high, which would read as a long first cycle
    slicer_run(tmp_path / "slicer.raw", duty=0.45)
    assert slicer.figures(tmp_path / "slicer.raw", 1.8)["duty_pct"] == pytest.approx(45.0, abs=0.05)


def test_script_prints_the_duty_from_the_run_folder(tmp_path):
    slicer_run(tmp_path / "slicer.raw", duty=0.53, vdd=1.6)
    result = _run({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.6"})
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 2
    match = FIGURE.match(lines[0])
    assert match and match.group(1) == "duty_pct"
    assert float(match.group(2)) == pytest.approx(53.0, abs=0.05)
    match = FIGURE.match(lines[1])
    assert match and match.group(1) == "idd_ua"
    assert float(match.group(2)) == pytest.approx(23.0, abs=0.05)


def test_script_by_hand(tmp_path):
    slicer_run(tmp_path / "run.raw", duty=0.47)
    result = _run(args=["--raw", str(tmp_path / "run.raw"), "--vdd", "1.8"])
    assert result.returncode == 0, result.stderr
    assert float(FIGURE.match(result.stdout.splitlines()[0]).group(2)) == pytest.approx(47.0, abs=0.05)


def test_glitching_clock_fails(tmp_path):
    slicer_run(tmp_path / "slicer.raw", glitch_at=1.0e-6 + 0.25 / F_OSC)
    with pytest.raises(MeasureError, match="median period"):
        slicer.figures(tmp_path / "slicer.raw", 1.8)


def test_run_that_ends_before_the_settling_fails(tmp_path):
    slicer_run(tmp_path / "slicer.raw", stop=0.4e-6)
    with pytest.raises(slicer.SlicerBenchError, match="before the bias has settled"):
        slicer.figures(tmp_path / "slicer.raw", 1.8)


def test_missing_vector_fails(tmp_path):
    slicer_run(tmp_path / "slicer.raw", name="v(clk_buffered)")
    with pytest.raises(slicer.SlicerBenchError, match="lacks v\\(clk_out\\)"):
        slicer.figures(tmp_path / "slicer.raw", 1.8)


def test_missing_truncated_and_garbled_raw_files_fail(tmp_path):
    result = _run({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"})
    assert result.returncode != 0 and "cannot be read" in result.stderr

    slicer_run(tmp_path / "good.raw")
    data = (tmp_path / "good.raw").read_bytes()
    (tmp_path / "slicer.raw").write_bytes(data[: len(data) // 2])
    result = _run({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"})
    assert result.returncode != 0 and "cut short" in result.stderr
    assert not result.stdout.strip()

    (tmp_path / "slicer.raw").write_text("this is a log\n")
    with pytest.raises(RawFileError, match="expected 'Title:'"):
        slicer.figures(tmp_path / "slicer.raw", 1.8)


def test_script_needs_a_file_and_a_supply(tmp_path):
    slicer_run(tmp_path / "slicer.raw")
    assert _run({"SIGNOFF_VDD": "1.8"}).returncode != 0
    assert _run({"SIGNOFF_DIR": str(tmp_path)}).returncode != 0
    assert _run({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1v8"}).returncode != 0
    with pytest.raises(slicer.SlicerBenchError, match="not positive"):
        slicer.figures(tmp_path / "slicer.raw", 0.0)
