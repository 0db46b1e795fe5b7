import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cauxo import bypass
from cauxo.measure import MeasureError
from cauxo.rawfile import Plot, RawFileError, Variable, write_raw
from synthetic import F_OSC, clock, step

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "bypass_post.py"
SETTLE = ROOT / "benches" / "bypass_settle.py"
FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+)$")


def write_plot(path, vectors):
    names = list(vectors)
    kinds = ["time"] + ["current" if name.startswith("i(") else "voltage" for name in names[1:]]
    plot = Plot(title="synthetic bypass run", plotname="Transient Analysis", flags=["real"],
                variables=[Variable(name, kind) for name, kind in zip(names, kinds)],
                vectors=vectors)
    write_raw(path, [plot])


def bypass_run(path, duty=0.5, vdd=1.8, stop=15e-6, supply=35e-6, amplitude=0.17, per_cycle=64,
               leave_out=None):
    """Raw file shaped like a bypass run: xin a sine about vcm, clk_out of known duty."""
    t = np.arange(int(round(stop * F_OSC * per_cycle)) + 1) / (per_cycle * F_OSC)
    vectors = {
        "time": t,
        "v(xin)": 0.9 + amplitude * np.sin(2 * np.pi * F_OSC * t),
        "v(xout)": np.full_like(t, 0.9),
        "v(clk_out)": clock(t, duty, vdd=vdd),
        "i(vsup)": -(supply + 20e-6 * np.sin(2 * np.pi * F_OSC * t + 0.4)),
    }
    if leave_out:
        del vectors[leave_out]
    write_plot(path, vectors)


def settle_run(path, duty, vdd=1.6, stop=60e-6, entry=1e-6, per_cycle=32, with_entry=True):
    """Raw file shaped like a bypass_settle run, with en rising at entry and clk_out of duty(t)."""
    t = np.arange(int(round(stop * F_OSC * per_cycle)) + 1) / (per_cycle * F_OSC)
    vectors = {"time": t, "v(clk_out)": clock(t, duty(t), vdd=vdd)}
    if with_entry:
        vectors["v(en)"] = step(t, entry, vdd)
    write_plot(path, vectors)
    return t


def _run(script, env_extra=None, args=()):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(env_extra or {})
    return subprocess.run([sys.executable, str(script), *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


# Duty and supply of the bypass bench

@pytest.mark.parametrize("duty", [0.46, 0.50, 0.54])
def test_figures_of_a_known_run(tmp_path, duty):
    bypass_run(tmp_path / "bypass.raw", duty=duty, supply=35e-6, amplitude=0.17)
    values = bypass.figures(tmp_path / "bypass.raw", 1.8)
    assert values["duty_pct"] == pytest.approx(100 * duty, abs=0.05)
    assert values["idd_ua"] == pytest.approx(35.0, abs=0.1)
    assert values["xin_mv"] == pytest.approx(170.0, abs=1.0)


def test_only_the_last_10_us_count(tmp_path):
    # a run whose first 5 us hold a clock of another duty reads as the last 10 us alone
    t = np.arange(int(round(15e-6 * F_OSC * 64)) + 1) / (64 * F_OSC)
    duty = np.where(t < 4.9e-6, 0.30, 0.52)
    write_plot(tmp_path / "bypass.raw", {
        "time": t, "v(xin)": 0.9 + 0.2 * np.sin(2 * np.pi * F_OSC * t),
        "v(clk_out)": clock(t, duty), "i(vsup)": np.where(t < 4.9e-6, -80e-6, -30e-6)})
    values = bypass.figures(tmp_path / "bypass.raw", 1.8)
    assert values["duty_pct"] == pytest.approx(52.0, abs=0.05)
    assert values["idd_ua"] == pytest.approx(30.0, abs=0.01)


def test_script_prints_the_figures_from_the_run_folder(tmp_path):
    bypass_run(tmp_path / "bypass.raw", duty=0.47, vdd=1.6, supply=38e-6)
    result = _run(POST, {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.6"})
    assert result.returncode == 0, result.stderr
    printed = dict(FIGURE.match(line).groups() for line in result.stdout.splitlines())
    assert set(printed) == {"duty_pct", "idd_ua", "xin_mv"}
    assert float(printed["duty_pct"]) == pytest.approx(47.0, abs=0.05)
    assert float(printed["idd_ua"]) == pytest.approx(38.0, abs=0.1)


def test_short_run_fails(tmp_path):
    bypass_run(tmp_path / "bypass.raw", stop=12e-6)
    with pytest.raises(bypass.BypassBenchError, match="before the 5 us lead"):
        bypass.figures(tmp_path / "bypass.raw", 1.8)


def test_missing_vector_fails(tmp_path):
    bypass_run(tmp_path / "bypass.raw", leave_out="i(vsup)")
    with pytest.raises(bypass.BypassBenchError, match="lacks i\\(vsup\\)"):
        bypass.figures(tmp_path / "bypass.raw", 1.8)


def test_stuck_clock_fails(tmp_path):
    t = np.arange(int(round(15e-6 * F_OSC * 64)) + 1) / (64 * F_OSC)
    write_plot(tmp_path / "bypass.raw", {"time": t, "v(xin)": 0.9 + 0.2 * np.sin(2 * np.pi * F_OSC * t),
                                         "v(clk_out)": np.zeros_like(t), "i(vsup)": np.full_like(t, -3e-5)})
    with pytest.raises(MeasureError, match="whole cycles"):
        bypass.figures(tmp_path / "bypass.raw", 1.8)


def test_missing_truncated_and_garbled_raw_files_fail(tmp_path):
    result = _run(POST, {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"})
    assert result.returncode != 0 and "cannot be read" in result.stderr

    bypass_run(tmp_path / "good.raw")
    data = (tmp_path / "good.raw").read_bytes()
    (tmp_path / "bypass.raw").write_bytes(data[: len(data) // 2])
    result = _run(POST, {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"})
    assert result.returncode != 0 and "cut short" in result.stderr
    assert not result.stdout.strip()

    (tmp_path / "bypass.raw").write_text("this is a log\n")
    with pytest.raises(RawFileError, match="expected 'Title:'"):
        bypass.figures(tmp_path / "bypass.raw", 1.8)
    with pytest.raises(bypass.BypassBenchError, match="not positive"):
        bypass.figures(tmp_path / "good.raw", 0.0)


# Settling

TAU = 10e-6
ENTRY = 1e-6


@pytest.mark.parametrize("start", [0.20, 0.80])
def test_settling_of_a_known_drift(tmp_path, start):
    # duty relaxes from start to 50% with TAU, so it enters 45 to 55% at TAU ln(30/5) after entry
    def duty(t):
        return 0.5 + (start - 0.5) * np.exp(-np.maximum(t - ENTRY, 0) / TAU)

    settle_run(tmp_path / "settle.raw", duty)
    settle = bypass.settle_figures(tmp_path / "settle.raw", 1.6)["settle_s"]
    assert settle == pytest.approx(TAU * np.log(6.0), abs=1.5 / F_OSC)


def test_latest_excursion_sets_the_settling(tmp_path):
    # two dips below 45%, a deep one and a shallow one, in both orders: the later one counts
    for first, second in [(0.30, 0.44), (0.44, 0.30)]:
        def duty(t):
            return np.where((t > 10e-6) & (t < 10.5e-6), first,
                            np.where((t > 20e-6) & (t < 20.5e-6), second, 0.5))

        settle_run(tmp_path / "settle.raw", duty)
        settle = bypass.settle_figures(tmp_path / "settle.raw", 1.6)["settle_s"]
        assert 20.5e-6 - ENTRY <= settle <= 20.5e-6 - ENTRY + 2 / F_OSC


def test_clock_that_starts_late_counts_from_its_first_cycle(tmp_path):
    t = settle_run(tmp_path / "settle.raw", lambda t: np.full_like(t, 0.5))
    write_plot(tmp_path / "settle.raw", {"time": t, "v(en)": step(t, ENTRY, 1.6),
                                         "v(clk_out)": np.where(t < 12e-6, 0.0, clock(t, 0.5, vdd=1.6))})
    settle = bypass.settle_figures(tmp_path / "settle.raw", 1.6)["settle_s"]
    assert settle == pytest.approx(12e-6 - ENTRY, abs=1.5 / F_OSC)


def test_split_cycle_is_not_settled(tmp_path):
    t = settle_run(tmp_path / "settle.raw", lambda t: np.full_like(t, 0.5))
    clk = clock(t, 0.5, vdd=1.6)
    glitch = (t > 30e-6 + 0.25 / F_OSC) & (t < 30e-6 + 0.25 / F_OSC + 3e-9)
    write_plot(tmp_path / "settle.raw", {"time": t, "v(clk_out)": np.where(glitch, 0.0, clk),
                                         "v(en)": step(t, ENTRY, 1.6)})
    settle = bypass.settle_figures(tmp_path / "settle.raw", 1.6)["settle_s"]
    assert settle == pytest.approx(30e-6 + 1 / F_OSC - ENTRY, abs=1.5 / F_OSC)


def test_clock_still_drifting_at_the_end_fails(tmp_path):
    def duty(t):
        return 0.5 + 0.3 * np.exp(-np.maximum(t - ENTRY, 0) / 100e-6)

    settle_run(tmp_path / "settle.raw", duty)
    with pytest.raises(bypass.BypassBenchError, match="not settled by the end"):
        bypass.settle_figures(tmp_path / "settle.raw", 1.6)


def test_settling_too_near_the_end_fails(tmp_path):
    def duty(t):
        return np.where(t < 55e-6, 0.3, 0.5)

    settle_run(tmp_path / "settle.raw", duty)
    with pytest.raises(bypass.BypassBenchError, match="at least 10 us needed"):
        bypass.settle_figures(tmp_path / "settle.raw", 1.6)


def test_settling_needs_the_entry(tmp_path):
    settle_run(tmp_path / "settle.raw", lambda t: np.full_like(t, 0.5), with_entry=False)
    with pytest.raises(bypass.BypassBenchError, match="lacks v\\(en\\)"):
        bypass.settle_figures(tmp_path / "settle.raw", 1.6)
    with pytest.raises(MeasureError, match="reversed"):
        bypass.settle_time(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 0.5, 0.0, bounds=(55, 45))


def test_stuck_clock_never_settles(tmp_path):
    t = settle_run(tmp_path / "settle.raw", lambda t: np.full_like(t, 0.5))
    write_plot(tmp_path / "settle.raw", {"time": t, "v(en)": step(t, ENTRY, 1.6),
                                         "v(clk_out)": np.where(t < 50e-6, clock(t, 0.5, vdd=1.6), 0.0)})
    with pytest.raises(bypass.BypassBenchError, match="last rise is at 49.9"):
        bypass.settle_figures(tmp_path / "settle.raw", 1.6)


# Poly resistors at temperature

NETLIST = """.subckt cauxo_load vss xin xout
XRf1 xout rf1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=44
* XRold xout rf1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=44
XC1a xin vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
XRb nrb vcm vss sky130_fd_pr__res_xhigh_po w=0.35 l=8.75 m=1
.ends cauxo_load
"""


def _length(line, rs):
    expression = re.search(r"l=\{(.*)\}", line).group(1)
    return eval(expression.replace("**", "**"), {"sw_sky130_fd_pr__res_xhigh_po_rs": rs})


def test_poly_lengths_follow_the_kit_tc():
    scaled, count = bypass.poly_at_temperature(NETLIST, -40.0)
    assert count == 2
    lines = scaled.splitlines()
    # the kit's full tc at -40 C with the nominal sheet gives 1.172 on the body
    assert _length(lines[1], 2000.0) == pytest.approx(0.0592 + 1.1720 * (44 - 0.0592), rel=2e-4)
    assert _length(lines[4], 2000.0) == pytest.approx(0.0592 + 1.1720 * (8.75 - 0.0592), rel=2e-4)
    assert lines[4].endswith(" m=1")
    # hot shortens, and the high sheet has the larger tc
    hot, _ = bypass.poly_at_temperature(NETLIST, 85.0)
    assert _length(hot.splitlines()[1], 2000.0) == pytest.approx(0.0592 + 0.8615 * (44 - 0.0592), rel=2e-4)
    assert _length(lines[1], 2300.0) > _length(lines[1], 2000.0)
    # comments and other devices are left alone
    assert lines[2] == NETLIST.splitlines()[2]
    assert lines[3] == NETLIST.splitlines()[3]


def test_poly_scaling_fails_without_resistors_or_lengths():
    with pytest.raises(bypass.BypassBenchError, match="holds no"):
        bypass.poly_at_temperature("XC1 a b sky130_fd_pr__cap_mim_m3_1 w=2 l=2\n", -40.0)
    with pytest.raises(bypass.BypassBenchError, match="has no length"):
        bypass.poly_at_temperature("XR1 a b vss sky130_fd_pr__res_xhigh_po w=0.35\n", -40.0)


def test_settle_script_fails_outside_signoff(tmp_path):
    result = _run(SETTLE)
    assert result.returncode != 0 and "not run by signoff" in result.stderr
    result = _run(SETTLE, {"SIGNOFF_CORNER": "ss_cold", "SIGNOFF_VDD": "1.6", "SIGNOFF_TEMP": "-40",
                           "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "none.sp"),
                           "SIGNOFF_NETLIST": str(tmp_path / "none.spice")})
    assert result.returncode != 0 and "none.spice" in result.stderr
    assert not result.stdout.strip()


def test_settling_reads_the_high_phase(tmp_path):
    # a steady 42% clock lies inside 40 to 45% and its complement does not
    t = settle_run(tmp_path / "settle.raw", lambda t: np.full_like(t, 0.42))
    clk = clock(t, 0.42, vdd=1.6)
    settle = bypass.settle_time(t, clk, 0.8, ENTRY, bounds=(40.0, 45.0))
    assert settle == pytest.approx(0.0, abs=1.0 / F_OSC)
    with pytest.raises(bypass.BypassBenchError, match="not settled"):
        bypass.settle_time(t, 1.6 - clk, 0.8, ENTRY, bounds=(40.0, 45.0))
