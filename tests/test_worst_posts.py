import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def run_post(script, tmp_path, log):
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    result = subprocess.run(
        [sys.executable, str(ROOT / "python" / script)],
        cwd=ROOT,
        env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
        capture_output=True,
        text=True,
    )
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures


STABILITY = """pm_phi2_deg = {a}
pm_phi1_deg = {b}
pm_phi1_early_deg = {a}
cm_pm_phi1_deg = {b}
cm_pm_phi2_deg = {a}
"""
for booster in ("boost_n", "boost_p"):
    for phase in ("phi2", "phi1_early", "phi1"):
        STABILITY += f"{booster}_dm_pm_{phase}_deg = {{a}}\n{booster}_cm_pm_{phase}_deg = {{b}}\n"


@pytest.mark.parametrize("a, b", [(61.5, 48.25), (48.25, 61.5)])
def test_stability_takes_the_worse_phase(tmp_path, a, b):
    code, figures = run_post("stability_post.py", tmp_path, STABILITY.format(a=a, b=b))
    assert code == 0
    for name in ("pm_deg", "cm_pm_deg", "boost_n_pm_deg", "boost_p_pm_deg", "boost_n_pm_phi1_deg",
                 "boost_p_pm_phi2_deg"):
        assert figures[name] == pytest.approx(48.25)


def test_holding_loop_before_phir_counts(tmp_path):
    log = STABILITY.format(a=61.5, b=58.0).replace("pm_phi1_early_deg = 61.5", "pm_phi1_early_deg = 53.0")
    code, figures = run_post("stability_post.py", tmp_path, log)
    assert code == 0
    assert figures["pm_deg"] == pytest.approx(53.0)


def test_booster_takes_its_worst_phase(tmp_path):
    log = STABILITY.format(a=61.5, b=58.0).replace("boost_n_dm_pm_phi1_early_deg = 61.5",
                                                   "boost_n_dm_pm_phi1_early_deg = 41.0")
    code, figures = run_post("stability_post.py", tmp_path, log)
    assert code == 0
    assert figures["boost_n_pm_phi1_early_deg"] == pytest.approx(41.0)
    assert figures["boost_n_pm_deg"] == pytest.approx(41.0)
    assert figures["boost_n_pm_phi2_deg"] == pytest.approx(58.0)
    assert figures["boost_p_pm_deg"] == pytest.approx(58.0)


def test_missing_phase_fails(tmp_path):
    log = STABILITY.format(a=60, b=50).replace("pm_phi1_deg = 50\n", "")
    code, figures = run_post("stability_post.py", tmp_path, log)
    assert code != 0


def test_missing_booster_loop_fails(tmp_path):
    log = STABILITY.format(a=60, b=50).replace("boost_p_cm_pm_phi1_deg = 50\n", "")
    code, figures = run_post("stability_post.py", tmp_path, log)
    assert code != 0
