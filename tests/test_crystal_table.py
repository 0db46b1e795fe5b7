import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import crystal_table  # noqa: E402
from crystal_table import CrystalRunError  # noqa: E402


def _write_values(folder, rows):
    spec = folder / "spec"
    spec.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    lines += [f"rneg_full,ss_cold c0_pf={c0} temp=85.0 vdd=1.6,{value},Ohm,schematic" for c0, value in rows]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    return folder


def test_margin_of_five(tmp_path):
    worst = _write_values(tmp_path / "worst", [(1.0, 1000.0), (3.0, 500.0)])
    typical = _write_values(tmp_path / "tt", [(3.0, 650.0), (1.0, 1200.0)])
    lines = crystal_table.table(crystal_table.read_sweep(worst, [1.0, 3.0]),
                                crystal_table.read_sweep(typical, [1.0, 3.0]))
    assert lines[3].split() == ["1", "pF", "1000.0", "1200.0", "200"]
    assert lines[4].split() == ["3", "pF", "500.0", "650.0", "100"]


def test_missing_point_fails(tmp_path):
    worst = _write_values(tmp_path / "worst", [(1.0, 1000.0)])
    with pytest.raises(CrystalRunError, match="3.0"):
        crystal_table.read_sweep(worst, [1.0, 3.0])


def test_garbled_value_fails(tmp_path):
    worst = _write_values(tmp_path / "worst", [(1.0, "nan-ish")])
    with pytest.raises(CrystalRunError, match="reads"):
        crystal_table.read_sweep(worst, [1.0])


def test_missing_run_fails(tmp_path):
    assert crystal_table.main(["--worst", str(tmp_path / "none"), "--typical", str(tmp_path / "none"),
                               "--c0", "1"]) == 1
