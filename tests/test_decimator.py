import re
import subprocess
import sys
from pathlib import Path

import pytest

import decimator_bench
import parabolic

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
BENCH = [sys.executable, str(ROOT / "python/decimator_bench.py")]


def bench_rows(path):
    """{(row, column): (word, bits)} of a word file of the testbench."""
    found, row, bits = {}, None, {}
    for line in Path(path).read_text().splitlines():
        if match := re.fullmatch(r"row (\d+)", line):
            row = int(match[1])
        elif match := re.fullmatch(r"bits (\d+) ([01]+)", line):
            bits[int(match[1])] = match[2]
        elif match := re.fullmatch(r"word (\d+) (\d+)", line):
            found[row, int(match[1])] = (int(match[2]), bits[int(match[1])])
    return found


# RTL AGAINST THE REFERENCE
@pytest.mark.parametrize("osr", [64, 1000])
def test_rtl_words_equal_the_reference_over_rows_with_gaps(tmp_path, osr):
    words = decimator_bench.simulate(tmp_path, osr, rows=2)
    assert Path(words).read_text().startswith(f"osr {osr} gap 333\n")
    rows = bench_rows(words)
    assert sorted(rows) == [(row, column) for row in range(2) for column in range(8)]
    for word, bits in rows.values():
        assert word == parabolic.decimate(bits, osr)
    assert rows[0, 0][0] == parabolic.norm(osr)
    assert rows[0, 1][0] == 0
    assert rows[0, 2][0] == rows[0, 3][0] == osr
    assert decimator_bench.count(words, osr, 2) == (0, 0)


# COUNTING AND BAD INPUT
def test_count_of_hand_written_files():
    assert decimator_bench.count(CASES / "decimator_words_clean.txt", 8, 2) == (0, 0)
    assert decimator_bench.count(CASES / "decimator_words_one_mismatch.txt", 8, 2) == (1, 0)


def test_bench_prints_its_figures_for_a_clean_file():
    done = subprocess.run([*BENCH, "--words", str(CASES / "decimator_words_clean.txt"), "--osr", "8", "--rows", "2"],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["mismatches = 0", "unknown_outputs = 0"]


@pytest.mark.parametrize("name", ["decimator_words_garbled.txt", "decimator_words_truncated.txt", "absent.txt"])
def test_bench_fails_on_a_bad_word_file(name):
    done = subprocess.run([*BENCH, "--words", str(CASES / name), "--osr", "8", "--rows", "2"],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_bench_fails_on_the_wrong_row_count():
    done = subprocess.run([*BENCH, "--words", str(CASES / "decimator_words_clean.txt"), "--osr", "8", "--rows", "3"],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0


# COSIMULATION WRAPPER IN NGSPICE
def test_cosimulation_wrapper_writes_the_reference_word(tmp_path):
    osr = 64
    image = decimator_bench.compile_image(tmp_path, "decimator_cosim", osr, ["benches/decimator_cosim.sv"])

    # clk rises at 5 + 15 k ns, rst is released 3 ns after the edge at 50 ns and en rises 10.5 ns after it
    bits = [int(char) for char in "1101001110001011" * (osr // 16)]
    points, level = ["0 0"], 0
    for n, bit in enumerate([*bits, 0]):
        start = 51 + 15 * n
        points += [f"{start}n {level * 1.2}", f"{start + 0.1:.1f}n {bit * 1.2}"]
        level = bit
    stop = 50 + 15 * osr
    deck = f"""decimator wrapper in d_cosim
vclk clk_a 0 pulse(0 1.2 5n 100p 100p 7.4n 15n)
vrst rst_a 0 pwl(0 1.2 53n 1.2 53.1n 0)
ven en_a 0 pwl(0 0 60.5n 0 60.6n 1.2 {stop + 10.5}n 1.2 {stop + 10.6}n 0)
vd d_a 0 pwl({' '.join(points)})
abits [clk_a rst_a en_a d_a] [clk rst en d] to_digital
.model to_digital adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p
adecimator [clk rst en d] [dump valid] decimator
.model decimator d_cosim simulation="ivlng" sim_args=["./{image.name}"] delay=10p
.control
tran 100p {stop + 12}n
.endc
.end
"""
    (tmp_path / "cosim.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "cosim.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=120)

    [(word, used)] = parabolic.read_words(tmp_path / "decimator_word.txt", osr)
    assert used == bits
    assert word == parabolic.decimate(bits, osr)
