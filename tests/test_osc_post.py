import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cauxo import osc
from cauxo.rawfile import RawFileError, read_raw, write_raw
from synthetic import osc_run, startup_answer

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "osc_post.py"
FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+)$")


def _run(env_extra=None, args=()):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(env_extra or {})
    return subprocess.run([sys.executable, str(SCRIPT), *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def _figures(stdout):
    values = {}
    for line in stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"unexpected line {line!r}"
        values[match.group(1)] = float(match.group(2))
    return values


@pytest.fixture(scope="module")
def good_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("osc")
    osc_run(folder / "osc.raw")
    return folder


def test_figures_of_a_known_run(good_run):
    values = osc.figures(good_run / "osc.raw", 1.8)

    # the window from 35 to 50 us holds 1.5 periods of the 100 kHz ripple
    ripple_mean = -2 / (3 * np.pi)
    assert values["amplitude_mv"] == pytest.approx(0.37 * (1 + 0.01 * ripple_mean), abs=2e-4)
    assert values["duty_pct"] == pytest.approx(47.0, abs=0.05)
    assert values["clock_mhz"] == pytest.approx(16e6, rel=1e-6)
    assert values["idd_ua"] == pytest.approx(250e-6, rel=1e-4)
    assert values["envelope_pct"] == pytest.approx(2.0, abs=0.05)
    assert values["startup_us"] == pytest.approx(startup_answer(), abs=1 / 16e6)
    assert values["code"] == 10
    assert values["fine"] == 0


def test_script_prints_the_figures_from_the_run_folder(good_run):
    result = _run({"SIGNOFF_DIR": str(good_run), "SIGNOFF_VDD": "1.8"})
    assert result.returncode == 0, result.stderr
    values = _figures(result.stdout)
    assert list(values) == ["amplitude_mv", "duty_pct", "clock_mhz", "idd_ua",
                            "envelope_pct", "startup_us", "code", "fine"]
    assert values["amplitude_mv"] == pytest.approx(369.2, abs=0.2)
    assert values["duty_pct"] == pytest.approx(47.0, abs=0.05)
    assert values["clock_mhz"] == pytest.approx(16.0, abs=1e-4)
    assert values["idd_ua"] == pytest.approx(250.0, abs=0.1)
    assert values["envelope_pct"] == pytest.approx(2.0, abs=0.05)
    assert values["startup_us"] == pytest.approx(9.21, abs=0.07)
    assert values["code"] == 10
    assert values["fine"] == 0


def test_script_by_hand(tmp_path):
    osc_run(tmp_path / "low.raw", vdd=1.6, final_code=21, fine=1, duty=0.53)
    result = _run(args=["--raw", str(tmp_path / "low.raw"), "--vdd", "1.6"])
    assert result.returncode == 0, result.stderr
    values = _figures(result.stdout)
    assert values["code"] == 21
    assert values["fine"] == 1
    assert values["duty_pct"] == pytest.approx(53.0, abs=0.05)


def test_a_supply_that_does_not_match_the_run_fails(good_run):
    result = _run(args=["--raw", str(good_run / "osc.raw"), "--vdd", "3.0"])
    assert result.returncode != 0
    assert "not a logic level of 3.0 V" in result.stderr


@pytest.mark.parametrize("options, message", [
    ({"t_done": None}, "v(done) never rises"),
    ({"t_done": 31e-6}, "at least 10 us needed"),
    ({"code_glitch_at": 38e-6}, "v(code0) changes within the settled window"),
    ({"settled": 0.25}, "never reaches 0.3"),
])
def test_runs_that_cannot_give_figures_fail(tmp_path, options, message):
    osc_run(tmp_path / "osc.raw", **options)
    result = _run({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"})
    assert result.returncode != 0
    assert message in result.stderr
    assert not [line for line in result.stdout.splitlines() if FIGURE.match(line)]


def test_missing_truncated_and_garbled_raw_files_fail(tmp_path, good_run):
    result = _run({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"})
    assert result.returncode != 0 and "cannot be read" in result.stderr

    data = (good_run / "osc.raw").read_bytes()
    (tmp_path / "osc.raw").write_bytes(data[: len(data) // 2])
    result = _run({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"})
    assert result.returncode != 0 and "cut short" in result.stderr

    (tmp_path / "osc.raw").write_bytes(data.replace(b"No. Points:", b"No. Pts:", 1))
    result = _run({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"})
    assert result.returncode != 0 and "unknown header line" in result.stderr


def test_script_needs_a_file_and_a_supply(good_run):
    assert _run({"SIGNOFF_VDD": "1.8"}).returncode != 0
    assert _run({"SIGNOFF_DIR": str(good_run)}).returncode != 0
    assert _run({"SIGNOFF_DIR": str(good_run), "SIGNOFF_VDD": "1v8"}).returncode != 0


def test_missing_vector_fails(tmp_path):
    plot = osc_run(tmp_path / "osc.raw")
    plot.variables = [v for v in plot.variables if v.name != "v(fine)"]
    del plot.vectors["v(fine)"]
    write_raw(tmp_path / "osc.raw", [plot])
    assert len(read_raw(tmp_path / "osc.raw")[0].names) == 12
    with pytest.raises(osc.OscBenchError, match="lacks v\\(fine\\)"):
        osc.figures(tmp_path / "osc.raw", 1.8)


def test_not_a_raw_file_fails(tmp_path):
    (tmp_path / "osc.raw").write_text("this is a log\n")
    with pytest.raises(RawFileError, match="expected 'Title:'"):
        osc.figures(tmp_path / "osc.raw", 1.8)
