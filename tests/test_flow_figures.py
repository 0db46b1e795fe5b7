"""Figures of the flow, read from logs and STA reports written here."""

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "figures.sh"
BASE = "sky130hd/cauxo_search/base"


def write_run(work, routing=3, antenna=2, slow=(-0.25, 0.4, 1, 0), fast=(1.5, -0.03, 0, 4)):
    logs = work / "logs" / BASE
    reports = work / "reports" / BASE
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (reports / "5_route_drc.rpt").write_text("")
    (logs / "5_2_route.log").write_text(
        "[INFO DRT-0199]   Number of violations = 41.\n"
        f"[INFO DRT-0199]   Number of violations = {routing}.\n"
        f"[INFO ANT-0002] Found {antenna} net violations.\n"
    )
    (work / "sta").mkdir()
    for corner, (setup, hold, setup_count, hold_count) in (("ss_100C_1v60", slow), ("ff_n40C_1v95", fast)):
        (work / "sta" / f"{corner}.rpt").write_text(
            f"worst slack max {setup}\nworst slack min {hold}\n"
            f"setup violating endpoints {setup_count}\nhold violating endpoints {hold_count}\n"
        )


def figures(work):
    result = subprocess.run(["bash", str(SCRIPT), str(work)], capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return result.returncode, values, result.stderr


def test_known_run(tmp_path):
    write_run(tmp_path)
    status, values, _ = figures(tmp_path)
    assert status == 0
    assert values == {"violations": 10, "setup_slow_ns": -0.25, "hold_slow_ns": 0.4,
                      "setup_fast_ns": 1.5, "hold_fast_ns": -0.03}


def test_corners_not_swapped(tmp_path):
    write_run(tmp_path, slow=(2.0, 0.1, 0, 0), fast=(7.0, 0.9, 0, 0))
    _, values, _ = figures(tmp_path)
    assert (values["setup_slow_ns"], values["setup_fast_ns"]) == (2.0, 7.0)
    assert (values["hold_slow_ns"], values["hold_fast_ns"]) == (0.1, 0.9)


@pytest.mark.parametrize("damage", ["route_log", "garbled", "sta_report", "twice", "drc_report"])
def test_damaged_run_fails(tmp_path, damage):
    write_run(tmp_path)
    sta = tmp_path / "sta" / "ff_n40C_1v95.rpt"
    route_log = tmp_path / "logs" / BASE / "5_2_route.log"
    if damage == "route_log":
        route_log.unlink()
    elif damage == "garbled":
        route_log.write_text("[INFO DRT-0199]   Number of violations = many.\n"
                             "[INFO ANT-0002] Found 0 net violations.\n")
    elif damage == "sta_report":
        sta.unlink()
    elif damage == "twice":
        sta.write_text(sta.read_text() + "worst slack max 3.0\n")
    else:
        (tmp_path / "reports" / BASE / "5_route_drc.rpt").unlink()
    status, values, message = figures(tmp_path)
    assert status != 0
    assert "violations" not in values
    assert message.startswith("flow: ")
