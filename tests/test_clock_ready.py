import sys
from pathlib import Path

import numpy as np
import pytest

from cauxo import measure, osc
from cauxo.rawfile import write_raw
from synthetic import F_OSC, clock, osc_run

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import clock_ready  # noqa: E402


def _run_with_clock(path, duty, **options):
    plot = osc_run(path, **options)
    plot.vectors["v(clk_out)"] = clock(plot.scale, duty)
    write_raw(path, [plot])
    return osc.load(path)


def test_clock_cycles_known_answer():
    t = np.arange(40 * 64 + 1) / (64 * F_OSC)
    starts, periods, duties = measure.clock_cycles(t, clock(t, 0.42), 0.9)
    assert len(periods) == 38
    assert np.allclose(periods, 1 / F_OSC, rtol=1e-3)
    assert np.allclose(duties, 42.0, atol=0.2)
    assert starts[0] == pytest.approx(1 / F_OSC, rel=1e-3)


def test_clock_cycles_keeps_odd_cycles():
    t = np.arange(40 * 64 + 1) / (64 * F_OSC)
    clk = clock(t, 0.5)
    clk[(t > 10.2 / F_OSC) & (t < 10.3 / F_OSC)] = 0.0
    _, periods, _ = measure.clock_cycles(t, clk, 0.9)
    assert len(periods) == 39
    assert np.min(periods) < 0.5 / F_OSC
    with pytest.raises(measure.MeasureError, match="median period"):
        measure.duty_pct(t, clk, 0.9)


def test_clock_cycles_needs_a_clock():
    t = np.arange(100) * 1e-9
    with pytest.raises(measure.MeasureError, match="whole cycles"):
        measure.clock_cycles(t, np.zeros_like(t), 0.9)


def test_steps_known_answer(tmp_path):
    osc_run(tmp_path / "osc.raw", duty=0.47)
    plot = osc.load(tmp_path / "osc.raw")
    found = clock_ready.steps(plot, 1.8)
    codes = [step.code for step in found]
    assert codes[:3] == [31, 30, 29] and codes[-1] == 10
    assert found[0].stop == pytest.approx(5.4e-6, abs=1e-8)
    for step in found:
        assert step.frequency == pytest.approx(F_OSC, rel=1e-3)
        assert step.duty == pytest.approx(47.0, abs=0.2)
    assert found[1].cycles in (5, 6)


def test_summary_known_answer(tmp_path):
    plot = _run_with_clock(tmp_path / "osc.raw", 0.47, t_done=15e-6)
    figures = clock_ready.summary(plot, 1.8)
    assert figures["done_us"] == pytest.approx(15.0, abs=1e-3)
    assert figures["first_edge_us"] == pytest.approx(1e6 / F_OSC, rel=1e-3)
    assert figures["steady_from_us"] == figures["first_edge_us"]
    assert figures["walk_clock_mhz"] == pytest.approx(16.0, rel=1e-3)
    assert figures["walk_duty_pct"] == pytest.approx(47.0, abs=0.2)


@pytest.mark.parametrize("early, late", [(0.48, 0.52), (0.52, 0.48)])
def test_duty_extremes_in_both_orders(tmp_path, early, late):
    plot = osc_run(tmp_path / "osc.raw", t_done=15e-6)
    t = plot.scale
    change = 100 / F_OSC
    plot.vectors["v(clk_out)"] = np.where(t < change, clock(t, early), clock(t, late))
    write_raw(tmp_path / "osc.raw", [plot])
    figures = clock_ready.summary(osc.load(tmp_path / "osc.raw"), 1.8)
    assert figures["walk_duty_min_pct"] == pytest.approx(48.0, abs=0.2)
    assert figures["walk_duty_max_pct"] == pytest.approx(52.0, abs=0.2)


def test_gap_moves_the_steady_point(tmp_path):
    plot = osc_run(tmp_path / "osc.raw", t_done=15e-6)
    t = plot.scale
    clk = clock(t, 0.5)
    clk[t < 3e-6] = 0.0
    clk[t < 0.5e-6] = clock(t[t < 0.5e-6], 0.5)
    plot.vectors["v(clk_out)"] = clk
    write_raw(tmp_path / "osc.raw", [plot])
    figures = clock_ready.summary(osc.load(tmp_path / "osc.raw"), 1.8)
    assert figures["first_edge_us"] < 0.1
    assert figures["steady_from_us"] == pytest.approx(3.0, abs=1e6 / F_OSC)
    assert figures["walk_period_max_ns"] == pytest.approx(1e9 / F_OSC, rel=1e-3)


def test_duty_settling_time(tmp_path):
    plot = osc_run(tmp_path / "osc.raw", t_done=15e-6)
    t = plot.scale
    plot.vectors["v(clk_out)"] = np.where(t < 160 / F_OSC, clock(t, 0.30), clock(t, 0.50))
    write_raw(tmp_path / "osc.raw", [plot])
    figures = clock_ready.summary(osc.load(tmp_path / "osc.raw"), 1.8)
    assert figures["duty_inside_from_us"] == pytest.approx(160e6 / F_OSC, abs=0.01)
    assert figures["walk_duty_min_pct"] == pytest.approx(50.0, abs=0.2)
    assert figures["walk_duty_pct"] == pytest.approx((160 * 30 + 79 * 50) / 239, abs=0.3)


def test_duty_outside_at_done_fails(tmp_path):
    plot = _run_with_clock(tmp_path / "osc.raw", 0.40, t_done=15e-6)
    with pytest.raises(osc.OscBenchError, match="outside 45 to 55"):
        clock_ready.summary(plot, 1.8)


def test_run_without_done_fails(tmp_path):
    osc_run(tmp_path / "osc.raw", t_done=None)
    assert clock_ready.main(["--raw", str(tmp_path / "osc.raw"), "--vdd", "1.8"]) == 1


def test_truncated_and_garbled_raw_fail(tmp_path, capsys):
    osc_run(tmp_path / "good.raw")
    data = (tmp_path / "good.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[: len(data) // 2])
    assert clock_ready.main(["--raw", str(tmp_path / "cut.raw"), "--vdd", "1.8"]) == 1
    assert "cut short" in capsys.readouterr().err
    (tmp_path / "bad.raw").write_bytes(data.replace(b"No. Points:", b"No. Pts:", 1))
    assert clock_ready.main(["--raw", str(tmp_path / "bad.raw"), "--vdd", "1.8"]) == 1
    assert "unknown header line" in capsys.readouterr().err
    assert clock_ready.main(["--raw", str(tmp_path / "none.raw"), "--vdd", "1.8"]) == 1


def test_main_prints_table_and_figures(tmp_path, capsys):
    osc_run(tmp_path / "osc.raw", duty=0.5, t_done=15e-6)
    assert clock_ready.main(["--raw", str(tmp_path / "osc.raw"), "--vdd", "1.8"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0].startswith("| from (us)")
    assert any(line.startswith("done_us = 15.0") for line in out)
