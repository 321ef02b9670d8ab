import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import bitstream
import parabolic
import test_timing

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
PERIOD = 15e-9
FUNCTION_START = 20e-9  # the first clk rise after rst falls in the timing record


def modulate(vin, osr):
    """Bits from the reset state, the forced 0 first."""
    state, bits = 0.0, [0]
    for _ in range(osr - 1):
        state += 0.5 * (vin - parabolic.VREF * (2 * bits[-1] - 1))
        bits.append(1 if state >= 0 else 0)
    return bits


def waveform(bits, start, vin, step=50e-12):
    """Clock high in the first half of each period from 5 ns; d set 1 ns after each rise."""
    time = np.arange(0, start + (len(bits) + 2) * PERIOD, step)
    phase = np.mod(time - 5e-9, PERIOD)
    clk = np.where((time >= 5e-9) & (phase < PERIOD / 2), VDD, 0.0)
    cycle = np.floor((time - start - 1e-9) / PERIOD).astype(int)
    d = np.zeros_like(time)
    inside = (cycle >= 0) & (cycle < len(bits))
    d[inside] = VDD * np.array(bits)[cycle[inside]]
    return time, d, clk, np.full_like(time, vin)


def write_run(folder, stem, bits, start, vin, word=None):
    time, d, clk, level = waveform(bits, start, vin)
    rows = np.column_stack([time, d, time, clk, time, level])
    np.savetxt(folder / f"{stem}_bits.txt", rows, fmt="%.9e")
    if word is None:
        word = parabolic.decimate(bits, len(bits))
    text = "".join(str(bit) for bit in bits)
    (folder / "decimator_word.txt").write_text(f"word {word}\nbits {text}\n")
    if stem == "function":
        test_timing.write(folder / "function_timing.txt", test_timing.waveforms(128))


def run(script, folder):
    result = subprocess.run(
        [sys.executable, str(ROOT / "python" / script)],
        cwd=ROOT,
        env={"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD), "PATH": "/usr/bin:/bin"},
        capture_output=True,
        text=True,
    )
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result.returncode, {name: float(value) for name, value in figures.items()}


def test_sampled_bits_are_the_ones_written(tmp_path):
    bits = modulate(0.1, 128)
    write_run(tmp_path, "function", bits, FUNCTION_START, 0.1)
    columns = bitstream.read_wrdata(tmp_path / "function_bits.txt", ["d", "clk", "vin"])
    assert bitstream.sample_bits(columns, 128, FUNCTION_START, VDD) == bits


@pytest.mark.parametrize("vin", [0.17, -0.15])
def test_function_post_decodes_a_known_conversion(tmp_path, vin):
    write_run(tmp_path, "function", modulate(vin, 128), FUNCTION_START, vin)
    code, figures = run("function_post.py", tmp_path)
    assert code == 0
    assert figures["vin_mv"] == pytest.approx(1e3 * vin, abs=1.0)
    assert figures["error_pct"] < 0.25
    assert figures["bits_differ"] == 0


def test_a_swapped_sign_shows(tmp_path):
    bits = modulate(0.1, 128)
    write_run(tmp_path, "function", bits, FUNCTION_START, -0.1)
    code, figures = run("function_post.py", tmp_path)
    assert code == 0
    assert figures["error_pct"] == pytest.approx(50, abs=0.5)


def test_rtl_word_is_the_figure_and_python_stands_beside_it(tmp_path):
    bits = modulate(0.05, 64)
    write_run(tmp_path, "startup", bits, 500e-9, 0.05, word=parabolic.norm(64))
    code, figures = run("startup_post.py", tmp_path)
    assert code == 0
    assert figures["vin_mv"] == pytest.approx(220)
    assert figures["error_pct"] == pytest.approx(42.5)
    assert figures["python_error_pct"] < 0.5


@pytest.mark.parametrize("stem, start", [("function", FUNCTION_START), ("startup", 500e-9)])
def test_first_bit_that_is_not_the_forced_0_fails(tmp_path, stem, start):
    bits = modulate(0.1, 128 if stem == "function" else 64)
    bits[0] = 1
    write_run(tmp_path, stem, bits, start, 0.1)
    code, figures = run(f"{stem}_post.py", tmp_path)
    assert code != 0
    assert not figures


def test_truncated_run_fails(tmp_path):
    write_run(tmp_path, "function", modulate(0.1, 128)[:100], FUNCTION_START, 0.1)
    code, _ = run("function_post.py", tmp_path)
    assert code != 0


def test_garbled_waveform_fails(tmp_path):
    write_run(tmp_path, "function", modulate(0.1, 128), FUNCTION_START, 0.1)
    path = tmp_path / "function_bits.txt"
    lines = path.read_text().splitlines()
    lines[500] = "1.0e-9 x 2.0 3.0"
    path.write_text("\n".join(lines) + "\n")
    code, _ = run("function_post.py", tmp_path)
    assert code != 0


def test_missing_word_file_fails(tmp_path):
    write_run(tmp_path, "function", modulate(0.1, 128), FUNCTION_START, 0.1)
    (tmp_path / "decimator_word.txt").unlink()
    code, _ = run("function_post.py", tmp_path)
    assert code != 0
