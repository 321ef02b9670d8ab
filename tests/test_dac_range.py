import numpy as np
import pytest

import parabolic

OSR = 1000
CAL_LOW, CAL_HIGH = -0.1234, 0.1357


def convert(vin, offset, vref, kick=0.0125, relax=0.135):
    """Ideal first-order incremental conversion with an input offset and the pixel-bus kick of the plan."""
    state, sample, previous, bits = 0.0, vin, 0, []
    for _ in range(OSR):
        bit = 1 if state >= 0 else 0
        bits.append(bit)
        level = vref * (2 * previous - 1)
        sample = vin + kick * (level - vin) + relax * (sample - vin)
        state += sample + offset - vref * (2 * bit - 1)
        previous = bit
    return parabolic.decode(bits, OSR, vref=vref)


def trimmed_error_pct(vin, offset, vref):
    low, high = convert(CAL_LOW, offset, vref), convert(CAL_HIGH, offset, vref)
    gain = (high - low) / (CAL_HIGH - CAL_LOW)
    corrected = CAL_LOW + (convert(vin, offset, vref) - low) / gain
    return parabolic.error_pct(corrected, vin)


@pytest.mark.parametrize("vin, offset", [(0.2, 0.005), (-0.2, -0.005)])
def test_offset_column_clips_with_dac_equal_to_the_input_range(vin, offset):
    assert trimmed_error_pct(vin, offset, vref=0.20) > 0.5


@pytest.mark.parametrize("vin, offset", [(0.2, 0.005), (-0.2, -0.005), (0.0, 0.005)])
def test_wider_dac_keeps_full_scale_after_trim(vin, offset):
    assert trimmed_error_pct(vin, offset, vref=0.22) < 0.05
