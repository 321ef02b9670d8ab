import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "flow" / "run.py"
STAGE = Path("ihp-sg13g2/decimator/base")

specification = importlib.util.spec_from_file_location("flow_run", SCRIPT)
flow_run = importlib.util.module_from_spec(specification)
specification.loader.exec_module(flow_run)

KNOWN = {
    "clock_period_ns": 15.0,
    "derate_pct": 5.0,
    "setup_slack_slow_ns": 2.5348,
    "hold_slack_slow_ns": 0.2101,
    "setup_slack_fast_ns": 4.548,
    "hold_slack_fast_ns": 0.1232,
    "route_violations": 3,
    "antenna_violations": 2,
}


def run_folder(base, sdc="flow_final.sdc", corners="flow_corners.txt", route="flow_route.json"):
    """A finished flow's folder, with the case files where the flow leaves its own; None leaves a file out."""
    for kind, case, name in [("results", sdc, "6_final.sdc"), ("reports", corners, "6_corners.rpt"),
                             ("logs", route, "5_2_route.json")]:
        folder = base / kind / STAGE
        folder.mkdir(parents=True, exist_ok=True)
        if case:
            shutil.copy(CASES / case, folder / name)
    return base


def report(folder):
    return subprocess.run([sys.executable, str(SCRIPT), "--report", str(folder)], capture_output=True, text=True,
                          cwd=ROOT)


# KNOWN FIGURES
def test_figures_of_a_known_run(tmp_path):
    found = flow_run.figures(run_folder(tmp_path))
    assert list(found) == list(KNOWN)
    for name, value in KNOWN.items():
        assert found[name] == pytest.approx(value, abs=1e-9), name


def test_bench_prints_the_known_figures(tmp_path):
    done = report(run_folder(tmp_path))
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == [
        "clock_period_ns = 15",
        "derate_pct = 5",
        "setup_slack_slow_ns = 2.5348",
        "hold_slack_slow_ns = 0.2101",
        "setup_slack_fast_ns = 4.548",
        "hold_slack_fast_ns = 0.1232",
        "route_violations = 3",
        "antenna_violations = 2",
    ]


def test_derate_needs_both_sides():
    with pytest.raises(flow_run.FlowError):
        flow_run.derate_pct("set_timing_derate -early 0.9500\n")
    assert flow_run.derate_pct("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0800\n") == 5


# BAD REPORTS
@pytest.mark.parametrize("files", [
    {"corners": "flow_corners_garbled.txt"},
    {"corners": "flow_corners_truncated.txt"},
    {"corners": "flow_route.json"},
    {"route": "flow_corners.txt"},
    {"sdc": "flow_corners.txt"},
    {"sdc": None},
    {"corners": None},
    {"route": None},
])
def test_bench_fails_on_a_bad_or_missing_report(tmp_path, files):
    done = report(run_folder(tmp_path, **files))
    assert done.returncode != 0
    assert done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1
    assert done.stderr.startswith("flow bench failed: ")
