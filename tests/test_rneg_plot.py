import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import rneg_plot  # noqa: E402
from rneg_plot import RnegRunError  # noqa: E402


EXTRACTED_CORE = """.subckt cauxo_core vdd vss xin xout vcm iref d0 d1 d2 d3 d4 fine
X1 vss iref a_2211_1196# vss sky130_fd_pr__nfet_01v8 w=4 l=1
.ends
"""
SCHEMATIC_CORE = """.subckt cauxo_core vdd vss xin xout vcm iref d0 d1 d2 d3 d4 fine
XU0_0 t0 iref vss cauxo_core_unit
.ends
.subckt cauxo_load vss xin xout
X1 a_10_20# xin sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
"""


def _write_run(folder, code, fine, rneg, title="* run at tt, 1.6 V, 27 C", extra="",
               core=EXTRACTED_CORE, shunt="1e12"):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"{title}\n.include cells.spice\n.end\n")
    (folder / "cells.spice").write_text(core)
    (folder / "run.log").write_text(
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
        f"rshunt_ohm = {shunt}\ncode_read = {code:.10e}\nfine_read = {fine:.10e}\n"
        "vxin_dc = 9.0350288084e-01\n"
        f"rneg_ohm = {rneg}\n{extra}"
    )


def _write_sweep(out, fine, codes, rneg=lambda code: 20.0 * code, core=EXTRACTED_CORE):
    for code in codes:
        _write_run(out / "spec" / "rneg" / f"run_{code}", code, fine, f"{rneg(code):.6e}", core=core)


def test_one_run_known_answer(tmp_path):
    _write_run(tmp_path / "run", 5, 1, "1.5572491069e+02", title="* run at ss, 1.6 V, -40 C, res high")
    point = rneg_plot.read_run(tmp_path / "run", "ss_cold")
    assert (point.corner, point.vdd, point.temp) == ("ss_cold", 1.6, -40.0)
    assert (point.code, point.fine) == (5, 1)
    assert point.rneg_ohm == pytest.approx(155.72491069)
    assert point.tail_ua == pytest.approx(12.5)
    assert point.core == "extracted"
    assert point.shunt_ohm == 1e12


def test_shunt_of_a_second_solution(tmp_path):
    _write_run(tmp_path / "run", 20, 0, "4.68e+02", shunt="1e+09")
    assert rneg_plot.read_run(tmp_path / "run", "tt").shunt_ohm == 1e9


def test_coarse_tail_current(tmp_path):
    _write_run(tmp_path / "run", 31, 0, "6.0e+02")
    assert rneg_plot.read_run(tmp_path / "run", "tt").tail_ua == pytest.approx(310.0)


def test_whole_sweep(tmp_path):
    _write_sweep(tmp_path / "coarse", 0, rneg_plot.COARSE_CODES)
    _write_sweep(tmp_path / "fine", 1, rneg_plot.FINE_CODES, rneg=lambda code: 5.0 * code)
    points = rneg_plot.collect([("tt", tmp_path / "coarse"), ("tt", tmp_path / "fine")])
    assert len(points) == 31 + 28
    by_key = {(point.fine, point.code): point.rneg_ohm for point in points}
    assert by_key[(0, 12)] == pytest.approx(240.0)
    assert by_key[(1, 12)] == pytest.approx(60.0)


def test_core_view(tmp_path):
    _write_run(tmp_path / "run", 5, 0, "1.0e+02", core=SCHEMATIC_CORE)
    assert rneg_plot.read_run(tmp_path / "run", "tt").core == "schematic"
    (tmp_path / "run" / "cells.spice").write_text(SCHEMATIC_CORE.split(".ends")[1])
    with pytest.raises(RnegRunError, match="no subcircuit cauxo_core"):
        rneg_plot.read_run(tmp_path / "run", "tt")


def test_mixed_views_fail(tmp_path):
    _write_sweep(tmp_path / "coarse", 0, rneg_plot.COARSE_CODES)
    _write_sweep(tmp_path / "fine", 1, rneg_plot.FINE_CODES, core=SCHEMATIC_CORE)
    with pytest.raises(RnegRunError, match="mix views of the core: extracted, schematic"):
        rneg_plot.collect([("tt", tmp_path / "coarse"), ("tt", tmp_path / "fine")])


def test_missing_code_fails(tmp_path):
    _write_sweep(tmp_path / "coarse", 0, [code for code in rneg_plot.COARSE_CODES if code != 17])
    _write_sweep(tmp_path / "fine", 1, rneg_plot.FINE_CODES)
    with pytest.raises(RnegRunError, match="coarse codes 17"):
        rneg_plot.collect([("tt", tmp_path / "coarse"), ("tt", tmp_path / "fine")])


def test_missing_fine_sweep_fails(tmp_path):
    _write_sweep(tmp_path / "coarse", 0, rneg_plot.COARSE_CODES)
    with pytest.raises(RnegRunError, match="no run of fine codes 1, 2"):
        rneg_plot.collect([("tt", tmp_path / "coarse")])


def test_code_run_twice_fails(tmp_path):
    _write_sweep(tmp_path / "coarse", 0, rneg_plot.COARSE_CODES)
    _write_sweep(tmp_path / "again", 0, [4])
    with pytest.raises(RnegRunError, match="coarse code 4 was run twice"):
        rneg_plot.collect([("tt", tmp_path / "coarse"), ("tt", tmp_path / "again")])


@pytest.mark.parametrize("line, into, missing", [
    ("rneg_ohm", "vtail_dc", "rneg_ohm"),
    ("rshunt_ohm = 1e12\n", "", "rshunt_ohm"),
])
def test_run_without_figure_fails(tmp_path, line, into, missing):
    folder = tmp_path / "run"
    _write_run(folder, 5, 0, "1.0e+02")
    log = folder / "run.log"
    log.write_text(log.read_text().replace(line, into))
    with pytest.raises(RnegRunError, match=f"no {missing}"):
        rneg_plot.read_run(folder, "tt")


def test_garbled_figure_fails(tmp_path):
    _write_run(tmp_path / "run", 5, 0, "1.5q7e+02")
    with pytest.raises(RnegRunError, match="not a number"):
        rneg_plot.read_run(tmp_path / "run", "tt")


def test_code_out_of_range_fails(tmp_path):
    _write_run(tmp_path / "run", 2.5, 0, "1.0e+02")
    with pytest.raises(RnegRunError, match="not a code"):
        rneg_plot.read_run(tmp_path / "run", "tt")


def test_title_without_conditions_fails(tmp_path):
    _write_run(tmp_path / "run", 5, 0, "1.0e+02", title="* cauxo rneg")
    with pytest.raises(RnegRunError, match="names no supply"):
        rneg_plot.read_run(tmp_path / "run", "tt")


def test_empty_folder_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    assert rneg_plot.main(["--run", f"tt={tmp_path}", "--out", str(tmp_path / "x.png")]) == 1
    assert not (tmp_path / "x.png").exists()


def test_plot_size(tmp_path):
    pytest.importorskip("matplotlib")
    _write_sweep(tmp_path / "coarse", 0, rneg_plot.COARSE_CODES)
    _write_sweep(tmp_path / "fine", 1, rneg_plot.FINE_CODES)
    out = tmp_path / "rneg.png"
    assert rneg_plot.main(["--run", f"tt={tmp_path / 'coarse'}", "--run", f"tt={tmp_path / 'fine'}",
                           "--out", str(out)]) == 0
    header = out.read_bytes()[:24]
    width, height = int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")
    assert (width, height) == (800, 500)
