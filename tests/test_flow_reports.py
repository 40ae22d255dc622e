import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
READER = ROOT / "flow/read_reports.py"


def work_folder(tmp_path, slacks, setup_ws=None, hold_ws=None, violations=0):
    logs = tmp_path / "logs/sky130hd/trim_sar/base"
    reports = tmp_path / "reports/sky130hd/trim_sar/base"
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    lines = [f"{corner} {name} {value}" for (corner, name), value in slacks.items()]
    (reports / "6_corner_slack.rpt").write_text("\n".join(lines) + "\n")
    setup = min(v for (c, n), v in slacks.items() if n == "setup_slack_ns") if setup_ws is None else setup_ws
    hold = min(v for (c, n), v in slacks.items() if n == "hold_slack_ns") if hold_ws is None else hold_ws
    (logs / "6_report.json").write_text(json.dumps({"finish__timing__setup__ws": setup,
                                                    "finish__timing__hold__ws": hold}))
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": violations}))
    (reports / "5_route_drc.rpt").write_text("")
    return tmp_path


def read(folder):
    return subprocess.run([sys.executable, str(READER), str(folder)], capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


# R3's reports: slow setup 4.3465, hold 0.7013; fast setup 4.8069, hold 0.1864
KNOWN = {("slow", "setup_slack_ns"): 4.3465, ("slow", "hold_slack_ns"): 0.7013,
         ("fast", "setup_slack_ns"): 4.8069, ("fast", "hold_slack_ns"): 0.1864}


def test_known_reports(tmp_path):
    got = figures(read(work_folder(tmp_path, KNOWN, violations=3)))
    assert got == {"setup_slack_ns": 4.3465, "hold_slack_ns": 0.1864, "route_violations": 3}


@pytest.mark.parametrize("worse", ["slow", "fast"])
def test_worst_corner_in_either_order(tmp_path, worse):
    slacks = {(corner, name): 1.0 for corner in ("slow", "fast") for name in ("setup_slack_ns", "hold_slack_ns")}
    slacks[(worse, "setup_slack_ns")] = -0.25
    slacks[(worse, "hold_slack_ns")] = 0.05
    got = figures(read(work_folder(tmp_path, slacks)))
    assert got["setup_slack_ns"] == -0.25
    assert got["hold_slack_ns"] == 0.05


def test_metrics_that_disagree_fail(tmp_path):
    result = read(work_folder(tmp_path, KNOWN, setup_ws=2.0))
    assert result.returncode != 0 and result.stdout == ""
    assert "differs from finish__timing__setup__ws" in result.stderr


def test_missing_corner_fails(tmp_path):
    slacks = {key: value for key, value in KNOWN.items() if key[0] == "slow"}
    result = read(work_folder(tmp_path, slacks, setup_ws=4.3465, hold_ws=0.7013))
    assert result.returncode != 0 and result.stdout == ""
    assert "no setup_slack_ns at the fast corner" in result.stderr


def test_untimed_corner_fails(tmp_path):
    slacks = dict(KNOWN)
    slacks[("fast", "hold_slack_ns")] = 1e30
    result = read(work_folder(tmp_path, slacks, hold_ws=0.7013))
    assert result.returncode != 0 and result.stdout == ""
    assert "nothing was timed" in result.stderr


def test_garbled_and_missing_reports_fail(tmp_path):
    folder = work_folder(tmp_path, KNOWN)
    report = folder / "reports/sky130hd/trim_sar/base/6_corner_slack.rpt"
    report.write_text("slow setup_slack_ns four\n")
    result = read(folder)
    assert result.returncode != 0 and result.stdout == "" and "no number" in result.stderr
    report.unlink()
    result = read(folder)
    assert result.returncode != 0 and result.stdout == "" and "is missing" in result.stderr
    (folder / "logs/sky130hd/trim_sar/base/5_2_route.json").write_text("{")
    report.write_text("\n".join(f"{c} {n} {v}" for (c, n), v in KNOWN.items()) + "\n")
    result = read(folder)
    assert result.returncode != 0 and result.stdout == "" and "can't be parsed" in result.stderr
