import numpy as np
import pytest

import calibration
import parabolic

OFFSET = 0.0031
GAIN = 0.967
INPUTS = np.array([-0.2, -0.15, 0.0, 0.01, 0.17, 0.2])
TOLERANCE = 1e-6 * parabolic.FULL_SCALE
SPREAD = np.array([-40e-6, 0.0, 25e-6, 15e-6])  # conversion noise with zero mean


def reading(vin, offset=OFFSET, gain=GAIN):
    return offset + gain * np.asarray(vin)


def calibration_conversions(offset=OFFSET, gain=GAIN):
    low, high = calibration.NOMINAL
    return reading(low, offset, gain) + SPREAD, reading(high, offset, gain) + SPREAD


# KNOWN COLUMN
def test_nominal_levels_from_the_bench_references():
    assert calibration.NOMINAL == pytest.approx((-0.1234, 0.1357), abs=1e-12)


def test_trim_recovers_offset_and_gain():
    found = calibration.trim(*calibration_conversions())
    assert found.offset == pytest.approx(OFFSET, abs=1e-12)
    assert found.gain == pytest.approx(GAIN, abs=1e-12)


def test_trimmed_column_reads_its_inputs_to_full_scale():
    found = calibration.trim(*calibration_conversions())
    error = np.abs(found.correct(reading(INPUTS)) - INPUTS)
    assert error.max() < TOLERANCE


def test_wrong_way_corrections_miss():
    found = calibration.trim(*calibration_conversions())
    decoded = reading(INPUTS)
    offset_sign = (decoded + found.offset) / found.gain
    inverted_gain = (decoded - found.offset) * found.gain
    assert np.abs(offset_sign - INPUTS).max() > 1000 * TOLERANCE
    assert np.abs(inverted_gain - INPUTS).max() > 1000 * TOLERANCE


def test_words_at_osr_1000():
    osr = 1000
    total = parabolic.norm(osr)
    words = np.rint(total * (reading(INPUTS) / parabolic.VREF + 1) / 2).astype(np.int64)
    found = calibration.trim(*calibration_conversions())
    assert np.abs(found.correct_words(words, osr) - INPUTS).max() < TOLERANCE
    assert calibration.word_volts([0, total], osr) == pytest.approx([-parabolic.VREF, parabolic.VREF])


def test_columns_trimmed_each_with_its_own_levels():
    offsets = np.array([OFFSET, -0.0052, 0.0])
    gains = np.array([GAIN, 1.021, 1.0])
    low, high = (reading(level, offsets, gains) + SPREAD[:, None] for level in calibration.NOMINAL)
    assert low.shape == (len(SPREAD), 3)
    found = calibration.trim(low, high)
    assert found.offset == pytest.approx(offsets, abs=1e-12)
    assert found.gain == pytest.approx(gains, abs=1e-12)
    decoded = reading(INPUTS[:, None], offsets, gains)
    assert np.abs(found.correct(decoded) - INPUTS[:, None]).max() < TOLERANCE


# BAD LEVELS
def test_nominal_levels_in_the_wrong_order():
    low, high = calibration_conversions()
    with pytest.raises(ValueError, match="not below"):
        calibration.trim(low, high, nominal=calibration.NOMINAL[::-1])


def test_measured_levels_reversed():
    low, high = calibration_conversions()
    with pytest.raises(ValueError, match="negative"):
        calibration.trim(high, low)


@pytest.mark.parametrize("missing", [None, [], np.array([])])
def test_missing_level(missing):
    low, high = calibration_conversions()
    with pytest.raises(ValueError, match="no conversion of the low"):
        calibration.trim(missing, high)
    with pytest.raises(ValueError, match="no conversion of the high"):
        calibration.trim(low, missing)


def test_equal_levels():
    low, _ = calibration_conversions()
    with pytest.raises(ValueError, match="zero"):
        calibration.trim(low, low)
    with pytest.raises(ValueError, match="not below"):
        calibration.trim(low, low + 0.25, nominal=(0.1, 0.1))


@pytest.mark.parametrize("bad", [np.nan, np.inf, -np.inf])
def test_values_that_are_not_finite(bad):
    low, high = calibration_conversions()
    found = calibration.trim(low, high)
    with pytest.raises(ValueError, match="not finite"):
        calibration.trim([*low[:-1], bad], high)
    with pytest.raises(ValueError, match="not finite"):
        calibration.trim(low, high, nominal=(bad, 0.1357))
    with pytest.raises(ValueError, match="not finite"):
        found.correct([0.01, bad])


def test_words_out_of_range_or_not_integers():
    found = calibration.trim(*calibration_conversions())
    with pytest.raises(ValueError):
        found.correct_words([parabolic.norm(64) + 1], 64)
    with pytest.raises(ValueError):
        found.correct_words([-1], 64)
    with pytest.raises(ValueError):
        found.correct_words([1.5], 64)
