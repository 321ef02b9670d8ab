import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
LOG = "error_rise_pct = 0.12\nerror_fall_pct = 0.08\n"


def waves(path, tau_rise, tau_fall, ring=False):
    time = np.arange(0, 53.6e-9, 5e-12)
    columns = []
    for tau, sign in ((tau_rise, 1), (tau_fall, -1)):
        late = np.clip(time - 5.55e-9, 0, None)
        error = np.exp(-late / tau) * (np.cos(2 * np.pi * late / 1e-9) if ring else 1)
        columns += [time, sign * (0.28 - 0.2 * error)]
    np.savetxt(path, np.column_stack(columns))


def run_post(folder, log=LOG):
    if log is not None:
        (folder / "run.log").write_text(log)
    result = subprocess.run([sys.executable, str(ROOT / "python" / "settle_post.py")], cwd=ROOT,
                            env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result.returncode, {name: float(value) for name, value in figures.items()}


@pytest.mark.parametrize("rise, fall", [(0.6e-9, 1.2e-9), (1.2e-9, 0.6e-9)])
def test_slower_step_sets_tau(tmp_path, rise, fall):
    waves(tmp_path / "settle_waves.txt", rise, fall)
    code, figures = run_post(tmp_path)
    assert code == 0
    assert figures["tau_ns"] == pytest.approx(1.2, rel=0.02)
    assert figures["error_pct"] == pytest.approx(0.12)


def test_ringing_step_keeps_its_envelope(tmp_path):
    waves(tmp_path / "settle_waves.txt", 0.5e-9, 0.5e-9, ring=True)
    code, figures = run_post(tmp_path)
    assert code == 0
    assert figures["tau_ns"] == pytest.approx(0.5, rel=0.25)


def test_missing_waves_fail(tmp_path):
    code, _ = run_post(tmp_path)
    assert code == 1


def test_garbled_waves_fail(tmp_path):
    (tmp_path / "settle_waves.txt").write_text("0 0.07 0 -0.07\nnot numbers\n")
    code, _ = run_post(tmp_path)
    assert code == 1


def test_missing_step_fails(tmp_path):
    time = np.arange(0, 53.6e-9, 5e-12)
    np.savetxt(tmp_path / "settle_waves.txt", np.column_stack([time, 0 * time + 0.1, time, 0 * time - 0.1]))
    code, _ = run_post(tmp_path)
    assert code == 1


@pytest.mark.parametrize("rise, fall", [(0.31, 0.07), (0.07, 0.31)])
def test_worse_sign_sets_the_error(tmp_path, rise, fall):
    waves(tmp_path / "settle_waves.txt", 0.6e-9, 0.6e-9)
    code, figures = run_post(tmp_path, f"error_rise_pct = {rise}\nerror_fall_pct = {fall}\n")
    assert code == 0
    assert figures["error_pct"] == pytest.approx(0.31)


def test_garbled_figure_fails(tmp_path):
    waves(tmp_path / "settle_waves.txt", 0.6e-9, 0.6e-9)
    code, _ = run_post(tmp_path, "error_rise_pct = 0.1\nerror_fall_pct = nan\n")
    assert code != 0


def test_missing_log_fails(tmp_path):
    waves(tmp_path / "settle_waves.txt", 0.6e-9, 0.6e-9)
    code, _ = run_post(tmp_path, None)
    assert code != 0
