from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

import parabolic

CASES = Path(__file__).resolve().parent / "cases"


def recurrence(vin, steps, vref=parabolic.VREF):
    """Bits and states of an ideal first-order modulator from the reset state, whose first step is the forced 0."""
    states, bits = [0.0], [0]
    for _ in range(steps):
        states.append(states[-1] + vin - vref * (2 * bits[-1] - 1))
        bits.append(1 if states[-1] >= 0 else 0)
    return bits, states


def modulate(vin, osr, vref=parabolic.VREF):
    """Bits of an ideal first-order modulator, one for each enabled clock, the forced 0 first."""
    return recurrence(vin, osr - 1, vref)[0]


# KNOWN WORDS
def test_weights_by_hand_at_osr_8():
    assert parabolic.weights(8).tolist() == [8, 14, 18, 20, 20, 18, 14, 8]
    assert parabolic.norm(8) == 120


def test_known_bitstream_at_osr_8():
    # 8 + 14 + 20 = 42, so vin = 0.22 (84/120 - 1) = -0.066 V
    assert parabolic.decimate("11010000", 8) == 42
    assert parabolic.decode([1, 1, 0, 1, 0, 0, 0, 0], 8) == pytest.approx(-0.066, abs=1e-12)
    assert parabolic.decode("00101111", 8) == pytest.approx(0.066, abs=1e-12)


@pytest.mark.parametrize("osr", [64, 128, 1000])
def test_full_scale_and_single_bits(osr):
    total = osr * (osr + 1) * (osr + 2) // 6
    assert parabolic.decimate([1] * osr, osr) == total
    assert parabolic.decimate([0] * osr, osr) == 0
    assert parabolic.decode([1] * osr, osr) == pytest.approx(0.22, abs=1e-12)
    assert parabolic.decode([0] * osr, osr) == pytest.approx(-0.22, abs=1e-12)
    assert parabolic.decode([1] * osr, osr, vref=0.2) == pytest.approx(0.2, abs=1e-12)
    first = [1] + [0] * (osr - 1)
    assert parabolic.decimate(first, osr) == osr
    assert parabolic.decimate(first[::-1], osr) == osr


def test_middle_weight_at_osr_128():
    # h[64] = 128 + 64 * 127 - 64 * 64 = 4160
    bits = [0] * 128
    bits[64] = 1
    assert parabolic.decimate(bits, 128) == 4160


# WEIGHTS
@pytest.mark.parametrize("osr", [64, 128, 1000])
def test_weights_sum_to_one(osr):
    assert Fraction(int(parabolic.weights(osr).sum()), parabolic.norm(osr)) == 1


@pytest.mark.parametrize("osr", [64, 128, 1000])
def test_recurrence_of_the_generator(osr):
    h, previous, found = osr, 0, []
    for _ in range(osr):
        found.append(h)
        h, previous = 2 * h - previous - 2, h
    assert h == 0
    assert found == parabolic.weights(osr).tolist()


def test_register_widths_at_osr_1000():
    assert parabolic.weights(1000).max() == 250_500 < 2**18
    assert parabolic.norm(1000) == 167_167_000 < 2**28


# BAD BITSTREAMS
@pytest.mark.parametrize(
    "bits",
    [
        [],
        "",
        [1, 0, 1],
        [1] * 63,
        [1] * 65,
        [0] * 63 + [2],
        [0] * 63 + [-1],
        [0] * 63 + [0.5],
        [0] * 63 + [True],
        [0] * 63 + ["1"],
        "01" * 31 + "0x",
        "01" * 31 + "0 1",
        None,
    ],
)
def test_garbled_bitstream_raises(bits):
    with pytest.raises(ValueError):
        parabolic.decimate(bits, 64)


def test_garbled_osr_raises():
    for osr in (0, 1, 64.0, "64", None):
        with pytest.raises(ValueError):
            parabolic.weights(osr)


# DECODE OF A MODULATOR
@pytest.mark.parametrize("osr", [128, 1000])
@pytest.mark.parametrize("vin", [-0.15, -0.1234, 0.01, 0.1357, 0.17])
def test_modulator_decode_within_one_lsb(osr, vin):
    lsb = 2 * parabolic.VREF / osr  # the step of a plain count over one conversion
    assert abs(parabolic.decode(modulate(vin, osr), osr) - vin) < lsb


# FORCED FIRST STEP
def leftover(states, osr):
    """What the decode misses over OSR steps that start from states[0]: the end, start and inner states."""
    inner = sum((osr - 2 * m) * states[m] for m in range(1, osr))
    return (osr * states[osr] - osr * states[0] - inner) / parabolic.norm(osr)


@pytest.mark.parametrize("osr", [8, 64, 128])
@pytest.mark.parametrize("vin", [-0.19, -0.15, 0.0, 0.01, 0.1357, 0.17])
def test_forced_step_takes_the_first_weight(osr, vin):
    bits, states = recurrence(vin, osr + 1)
    assert bits[0] == 0 and states[0] == 0 and states[1] == pytest.approx(vin + parabolic.VREF)

    # From the reset state only the states' own terms are left, exactly.
    assert parabolic.decode(bits[:osr], osr) == pytest.approx(vin - leftover(states, osr), abs=1e-12)

    # The decisions alone, weighted from h[0], start from u + VREF and carry OSR (u + VREF) / S more.
    total = parabolic.norm(osr)
    inner = sum((osr - 2 * m) * states[m + 1] for m in range(1, osr))
    start = osr * (vin + parabolic.VREF) / total
    shifted = vin + start - (osr * states[osr + 1] - inner) / total
    assert parabolic.decode(bits[1 : osr + 1], osr) == pytest.approx(shifted, abs=1e-12)


def test_decode_keeps_the_sign_and_order():
    low, high = modulate(-0.1, 128), modulate(0.1, 128)
    assert parabolic.decode(low, 128) < 0 < parabolic.decode(high, 128)
    assert parabolic.decode(low, 128) == pytest.approx(-parabolic.decode([1 - bit for bit in low], 128), abs=1e-12)


def test_error_pct():
    assert parabolic.error_pct(0.101, 0.1) == pytest.approx(0.25)
    assert parabolic.error_pct(0.1, 0.101) == pytest.approx(0.25)
    assert parabolic.error_pct(-0.15, -0.146, full_scale=0.2) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        parabolic.error_pct(float("nan"), 0.1)


# WORD FILE OF THE COSIMULATION
def test_word_file_from_the_cosimulation():
    # written by the d_cosim wrapper at OSR 64 with the bits of vin = -0.15 V
    [(word, bits)] = parabolic.read_words(CASES / "decimator_word_64.txt", 64)
    assert word == parabolic.decimate(bits, 64) == 7276
    assert parabolic.word_to_volts(word, 64) == pytest.approx(-0.15, abs=2 * 0.22 / 64)


@pytest.mark.parametrize("name", ["decimator_word_garbled.txt", "decimator_word_truncated.txt"])
def test_bad_word_file_raises(name):
    with pytest.raises(ValueError):
        parabolic.read_words(CASES / name, 64)


def test_word_file_at_the_wrong_osr_raises():
    with pytest.raises(ValueError):
        parabolic.read_words(CASES / "decimator_word_64.txt", 128)


def test_missing_or_empty_word_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        parabolic.read_words(tmp_path / "decimator_word.txt", 64)
    (tmp_path / "decimator_word.txt").write_text("")
    with pytest.raises(ValueError):
        parabolic.read_words(tmp_path / "decimator_word.txt", 64)
    (tmp_path / "decimator_word.txt").write_text(f"word {10**9}\nbits {'1' * 64}\n")
    with pytest.raises(ValueError):
        parabolic.read_words(tmp_path / "decimator_word.txt", 64)


def test_weights_are_integers():
    assert np.issubdtype(parabolic.weights(128).dtype, np.integer)
