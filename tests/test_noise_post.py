import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import noise_post

ROOT = Path(__file__).resolve().parents[1]


def write_flicker(path, amplitude, gain, frequencies):
    """One flicker term with an output density of amplitude**2 / f (V2/Hz) and the given signal gain."""
    output = amplitude / np.sqrt(frequencies)
    rows = ["frequency onoise_spectrum inoise_spectrum n.xm1_flicker n.xm1_thermal"]
    for f, value in zip(frequencies, output):
        rows.append(f"{f:.9e} {value:.9e} {value / gain:.9e} {value:.9e} {0.0:.9e}")
    path.write_text("\n".join(rows) + "\n")


def test_sampled_ktc_at_85c_by_hand():
    # 2 kT / Cs with Cs = 49 fF at 85 C is 2.018e-7 V2, times 6 / (5 OSR) at OSR 1000
    ktc, thermal, flicker, total = noise_post.input_noise(0.0, 0.0, 49e-15, 85.0)
    assert ktc == pytest.approx(242.2, rel=2e-3)
    assert thermal == 0 and flicker == 0
    assert total == pytest.approx(math.sqrt(242.2), rel=2e-3)


def test_white_parts_get_the_filter_gain_and_flicker_does_not():
    ktc, thermal, flicker, total = noise_post.input_noise(1e-9, 5000.0, 49e-15, 85.0)
    assert thermal == pytest.approx(6.0)
    assert flicker == pytest.approx(1000.0)
    assert total == pytest.approx(math.sqrt(ktc + 6.0 + 1000.0))


def test_flicker_band_integral(tmp_path):
    # input density (1e-6)**2 / f over 50 Hz to 33.3 kHz integrates to 1e-12 ln(666)
    frequencies = np.logspace(math.log10(50), math.log10(33.3e3), 400)
    write_flicker(tmp_path / "noise_flicker.txt", amplitude=0.5e-6, gain=0.5, frequencies=frequencies)
    power = noise_post.flicker_power(tmp_path / "noise_flicker.txt")
    assert power == pytest.approx(1e-12 * math.log(33.3e3 / 50), rel=1e-3)


def run(folder):
    return subprocess.run(
        [sys.executable, str(ROOT / "python" / "noise_post.py")],
        cwd=ROOT,
        env={"SIGNOFF_DIR": str(folder), "SIGNOFF_TEMP": "85", "PATH": "/usr/bin:/bin"},
        capture_output=True,
        text=True,
    )


def test_whole_post_prints_the_estimate(tmp_path):
    frequencies = np.logspace(math.log10(50), math.log10(33.3e3), 100)
    write_flicker(tmp_path / "noise_flicker.txt", amplitude=0.5e-6, gain=0.5, frequencies=frequencies)
    (tmp_path / "noise_parts.txt").write_text("5000 300 49.2\n")
    result = run(tmp_path)
    assert result.returncode == 0
    lines = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(lines["thermal_part_uv2"]) == pytest.approx(6.0)
    assert "estimate" in result.stdout


def test_garbled_parts_fail(tmp_path):
    frequencies = np.logspace(2, 4, 20)
    write_flicker(tmp_path / "noise_flicker.txt", amplitude=1e-6, gain=0.5, frequencies=frequencies)
    (tmp_path / "noise_parts.txt").write_text("5000 nan\n")
    assert run(tmp_path).returncode != 0


def test_missing_spectra_fail(tmp_path):
    (tmp_path / "noise_parts.txt").write_text("5000 300 49.2\n")
    assert run(tmp_path).returncode != 0
