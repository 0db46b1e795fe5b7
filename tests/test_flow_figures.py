"""Figures of the flow, read from logs and STA reports written here."""

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "figures.sh"
BASE = "sky130hd/cauxo_search/base"


def power_report(internal, switching, leakage):
    """A report_power of OpenSTA with the whole power in the sequential row."""
    total = internal + switching + leakage
    rule = "-" * 72 + "\n"
    rows = "".join(f"{group:<21}{0.0:.6e} {0.0:.6e} {0.0:.6e} {0.0:.6e}   0.0%\n"
                   for group in ("Combinational", "Clock", "Macro", "Pad"))
    return (
        "Group                    Internal    Switching      Leakage        Total\n"
        "                            Power        Power        Power        Power (Watts)\n"
        + rule
        + f"Sequential           {internal:.6e} {switching:.6e} {leakage:.6e} {total:.6e} 100.0%\n"
        + rows
        + rule
        + f"Total                {internal:.6e} {switching:.6e} {leakage:.6e} {total:.6e} 100.0%\n"
        "                            40.0%        10.0%        50.0%\n"
    )


def write_run(work, routing=3, antenna=2, slow=(-0.25, 0.4, 1, 0), fast=(1.5, -0.03, 0, 4),
              standby=(6.280661e-08, 0.0, 3.351034e-06), active=(6.155481e-06, 1.563276e-06, 3.315885e-06)):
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
    (work / "power").mkdir()
    (work / "power" / "standby.rpt").write_text(power_report(*standby))
    (work / "power" / "active.rpt").write_text(power_report(*active))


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
                      "setup_fast_ns": 1.5, "hold_fast_ns": -0.03, "standby_leakage_nw": 3351.0,
                      "standby_clock_nw": 62.8, "active_clock_nw": 7718.8}


def test_corners_not_swapped(tmp_path):
    write_run(tmp_path, slow=(2.0, 0.1, 0, 0), fast=(7.0, 0.9, 0, 0))
    _, values, _ = figures(tmp_path)
    assert (values["setup_slow_ns"], values["setup_fast_ns"]) == (2.0, 7.0)
    assert (values["hold_slow_ns"], values["hold_fast_ns"]) == (0.1, 0.9)


def test_power_modes_not_swapped(tmp_path):
    write_run(tmp_path, standby=(1.0e-09, 2.0e-09, 4.0e-06), active=(3.0e-06, 1.0e-06, 5.0e-06))
    _, values, _ = figures(tmp_path)
    assert (values["standby_leakage_nw"], values["standby_clock_nw"]) == (4000.0, 3.0)
    assert values["active_clock_nw"] == 4000.0


@pytest.mark.parametrize("damage", ["route_log", "garbled", "sta_report", "twice", "drc_report",
                                    "power_report", "power_garbled", "power_twice"])
def test_damaged_run_fails(tmp_path, damage):
    write_run(tmp_path)
    sta = tmp_path / "sta" / "ff_n40C_1v95.rpt"
    route_log = tmp_path / "logs" / BASE / "5_2_route.log"
    power = tmp_path / "power" / "active.rpt"
    if damage == "route_log":
        route_log.unlink()
    elif damage == "garbled":
        route_log.write_text("[INFO DRT-0199]   Number of violations = many.\n"
                             "[INFO ANT-0002] Found 0 net violations.\n")
    elif damage == "sta_report":
        sta.unlink()
    elif damage == "twice":
        sta.write_text(sta.read_text() + "worst slack max 3.0\n")
    elif damage == "power_report":
        power.unlink()
    elif damage == "power_garbled":
        power.write_text(power.read_text().replace("Total                6.155481e-06",
                                                   "Total                -nan"))
    elif damage == "power_twice":
        power.write_text(power.read_text() + power.read_text())
    else:
        (tmp_path / "reports" / BASE / "5_route_drc.rpt").unlink()
    status, values, message = figures(tmp_path)
    assert status != 0
    assert "violations" not in values
    assert message.startswith("flow: ")
