from dataclasses import dataclass

import numpy as np

import parabolic

VRIN = 0.60
VCALLO = 0.4766
VCALHI = 0.7357
NOMINAL = (VCALLO - VRIN, VCALHI - VRIN)  # differential inputs, -0.1234 and +0.1357 V


class CalibrationError(ValueError):
    pass


@dataclass(frozen=True)
class Trim:
    """A column's reading is decoded = offset + gain vin, and the trim inverts it.

    offset and gain are floats for one column, or arrays with one entry a column that
    broadcast along the last axis of what is corrected.
    """

    offset: float | np.ndarray  # V, the reading at vin = 0
    gain: float | np.ndarray

    def correct(self, decoded):
        """The input in volts, (decoded - offset) / gain."""
        return (_finite(decoded, "the decoded input") - self.offset) / self.gain

    def correct_words(self, words, osr):
        """The input in volts for words that the decimator dumped."""
        return self.correct(word_volts(words, osr))


def trim(low, high, nominal=NOMINAL):
    """The trim of a column from its conversions of the low and the high level, in volts.

    low and high hold several conversions each, along the first axis, and may have a second
    axis with one entry a column.
    """
    nominal_low, nominal_high = _finite(nominal, "the nominal levels")
    if not nominal_low < nominal_high:
        raise CalibrationError(f"the nominal low level {nominal_low} V is not below the high one {nominal_high} V")

    measured_low = _average(low, "low")
    measured_high = _average(high, "high")
    if np.shape(measured_low) != np.shape(measured_high):
        raise CalibrationError("the two levels hold different numbers of columns")

    # TWO-POINT FIT
    gain = (measured_high - measured_low) / (nominal_high - nominal_low)
    if np.any(gain == 0):
        raise CalibrationError("the two levels read the same, so the gain is zero")
    if np.any(gain < 0):
        raise CalibrationError("the high level reads below the low one, so the gain is negative")
    offset = measured_low - gain * nominal_low
    return Trim(offset, gain)


def trim_or_nominal(low, high, nominal=NOMINAL):
    """The trim and True, or the nominal decode (offset 0, gain 1) and False where the trim refuses the column."""
    try:
        return trim(low, high, nominal), True
    except CalibrationError:
        return Trim(0.0, 1.0), False


def word_volts(words, osr):
    """vin = VREF (2 D / S - 1) for an array of words."""
    words = np.asarray(words)
    total = parabolic.norm(osr)
    if words.dtype.kind not in "iu" or np.any((words < 0) | (words > total)):
        raise CalibrationError(f"words must be integers within 0..{total}")
    return parabolic.VREF * (2 * words / total - 1)


def _average(conversions, level):
    if conversions is None or np.size(conversions) == 0:
        raise CalibrationError(f"no conversion of the {level} level")
    return _finite(conversions, f"the {level} level").mean(axis=0)


def _finite(values, what):
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise CalibrationError(f"{what} holds a value that is not finite")
    return values
