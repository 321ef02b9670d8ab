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
    bits = decimator_bench.model_bits(tmp_path, osr, rows=2)
    words = decimator_bench.simulate(tmp_path, osr, rows=2, bits=bits)
    assert Path(words).read_text().startswith(f"osr {osr} gap 333\n")
    rows = bench_rows(words)
    assert sorted(rows) == [(row, column) for row in range(2) for column in range(8)]
    for word, driven in rows.values():
        assert word == parabolic.decimate(driven, osr)
    assert rows[0, 0][0] == parabolic.norm(osr)
    assert rows[0, 1][0] == 0
    assert rows[0, 2][0] == rows[0, 3][0] == osr
    assert decimator_bench.count(words, osr, 2, bits) == (0, 0)

    # model rows
    [inputs] = decimator_bench.model_inputs(2)
    assert min(inputs) < -0.18 and max(inputs) > 0.18 and min(abs(inputs)) < 0.03
    for column, vin in enumerate(inputs):
        assert rows[1, column][1] == decimator_bench.read_bits(bits, osr, 2)[0][column]
        assert abs(parabolic.word_to_volts(rows[1, column][0], osr) - vin) < 0.01 * parabolic.FULL_SCALE


def test_model_inputs_differ_between_rows_and_span_the_full_scale():
    rows = decimator_bench.model_inputs(4)
    assert len(rows) == 3 and all(len(row) == 8 for row in rows)
    values = [value for row in rows for value in row]
    assert len(set(values)) == 24
    assert all(max(row) - min(row) > 0.8 * parabolic.FULL_SCALE for row in rows)
    assert max(abs(value) for value in values) < parabolic.FULL_SCALE / 2


# BAD BITS FILES
GOOD_BITS = ["01" * 32, "1" * 64, "0" * 64, "0011" * 16, "1" * 63 + "0", "10" * 32, "1101" * 16, "0001" * 16]
BAD_BITS = {
    "short_line": GOOD_BITS[:3] + ["01" * 31] + GOOD_BITS[4:],
    "long_line": GOOD_BITS[:3] + ["01" * 33] + GOOD_BITS[4:],
    "digit_2": GOOD_BITS[:5] + ["1" * 40 + "2" + "1" * 23] + GOOD_BITS[6:],
    "letter_x": GOOD_BITS[:7] + ["x" + "0" * 63],
    "space": GOOD_BITS[:1] + ["0" * 32 + " " + "0" * 31] + GOOD_BITS[2:],
    "missing_line": GOOD_BITS[:7],
    "extra_line": GOOD_BITS + ["1" * 64],
}


def test_good_bits_file_is_driven(tmp_path):
    bits = tmp_path / "bits.txt"
    bits.write_text("".join(line + "\n" for line in GOOD_BITS))
    words = decimator_bench.simulate(tmp_path, 64, rows=2, bits=bits)
    assert decimator_bench.count(words, 64, 2, bits) == (0, 0)
    assert [bench_rows(words)[1, column][1] for column in range(8)] == GOOD_BITS


@pytest.mark.parametrize("name", sorted(BAD_BITS))
def test_bench_fails_on_a_bad_bits_file(tmp_path, name):
    bits = tmp_path / "bits.txt"
    bits.write_text("".join(line + "\n" for line in BAD_BITS[name]))
    with pytest.raises(ValueError):
        decimator_bench.read_bits(bits, 64, 2)
    with pytest.raises(decimator_bench.BenchError):
        decimator_bench.simulate(tmp_path, 64, rows=2, bits=bits)
    assert "\nend " not in (tmp_path / "decimator_words_64.txt").read_text()


@pytest.mark.parametrize("bits", [None, "absent.txt"])
def test_bench_fails_without_a_bits_file(tmp_path, bits):
    with pytest.raises(decimator_bench.BenchError):
        decimator_bench.simulate(tmp_path, 64, rows=2, bits=bits and tmp_path / bits)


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
