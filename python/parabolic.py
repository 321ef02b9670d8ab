import re
from pathlib import Path

import numpy as np

VREF = 0.22  # half the span of the DAC levels, 0.71 and 0.49 V
FULL_SCALE = 0.4  # input range, -0.2 to +0.2 V differential


def weights(osr):
    """h[n] = OSR + n(OSR-1) - n^2 for n = 0..OSR-1, as integers."""
    osr = _osr(osr)
    n = np.arange(osr, dtype=np.int64)
    return osr + n * (osr - 1) - n * n


def norm(osr):
    """S = OSR(OSR+1)(OSR+2)/6, the sum of the weights."""
    osr = _osr(osr)
    return osr * (osr + 1) * (osr + 2) // 6


def check_bits(bits, osr):
    """The bits as a list of exactly OSR ints, each 0 or 1. Anything else raises ValueError."""
    osr = _osr(osr)
    if isinstance(bits, (str, bytes)):
        bits = parse_bits(bits)
    try:
        values = list(bits)
    except TypeError:
        raise ValueError(f"bits must be a sequence, not {type(bits).__name__}") from None
    if len(values) != osr:
        raise ValueError(f"expected {osr} bits, got {len(values)}")
    checked = []
    for index, value in enumerate(values):
        if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)) or value not in (0, 1):
            raise ValueError(f"bit {index} is {value!r}, not 0 or 1")
        checked.append(int(value))
    return checked


def parse_bits(text):
    """A string of 0 and 1 characters as a list of ints."""
    if isinstance(text, bytes):
        text = text.decode("ascii", errors="replace")
    text = text.strip()
    if not text or not re.fullmatch(r"[01]+", text):
        raise ValueError(f"not a bitstream: {text[:40]!r}")
    return [int(char) for char in text]


def decimate(bits, osr):
    """The decimated word D = sum h[n] b[n], where b[n] is the bit used by the n-th enabled clock.

    b[0] is the forced 0 of the cycle in which rsts is released, and b[1] the first decision. That step starts the
    recurrence v[n+1] = v[n] + u - VREF y[n] from the reset state v[0] = 0, so its weight h[0] is spent on it. The
    decode then misses u by (OSR v[OSR] - sum (OSR - 2m) v[m]) / S over the states alone. Weighting the decisions
    from h[0] instead adds OSR (u + VREF) / S, a gain error of OSR/S and an offset of OSR VREF/S.
    """
    bits = check_bits(bits, osr)
    return sum(int(h) for h, bit in zip(weights(osr), bits) if bit)


def decode(bits, osr, vref=VREF):
    """The input in volts, vin = VREF (2 D / S - 1)."""
    return word_to_volts(decimate(bits, osr), osr, vref=vref)


def word_to_volts(word, osr, vref=VREF):
    """The input in volts for a word D that the RTL dumped."""
    if isinstance(word, (bool, np.bool_)) or not isinstance(word, (int, np.integer)):
        raise ValueError(f"word {word!r} is not an integer")
    total = norm(osr)
    if not 0 <= word <= total:
        raise ValueError(f"word {word} is outside 0..{total}")
    return vref * (2 * int(word) / total - 1)


def error_pct(v, vin, full_scale=FULL_SCALE):
    """The magnitude of the decode error in percent of full scale."""
    if not np.isfinite(v) or not np.isfinite(vin):
        raise ValueError(f"cannot compare {v!r} with {vin!r}")
    return 100 * abs(v - vin) / full_scale


def read_words(path, osr):
    """The (word, bits) pairs of a word file that the cosimulation wrapper wrote, in the order of the dumps.

    The file holds one pair of lines per dump, 'word <D>' then 'bits <b0 b1 ...>' with no spaces between bits.
    A missing file raises FileNotFoundError, and an empty, truncated or garbled one raises ValueError.
    """
    lines = [line.strip() for line in Path(path).read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path} holds no word")
    if len(lines) % 2:
        raise ValueError(f"{path} ends in the middle of a dump")
    records = []
    for word_line, bits_line in zip(lines[0::2], lines[1::2]):
        word_match = re.fullmatch(r"word\s+(\d+)", word_line)
        bits_match = re.fullmatch(r"bits\s+(\S+)", bits_line)
        if not word_match or not bits_match:
            raise ValueError(f"{path}: unreadable dump {word_line[:40]!r} {bits_line[:40]!r}")
        word, bits = int(word_match[1]), check_bits(bits_match[1], osr)
        word_to_volts(word, osr)
        records.append((word, bits))
    return records


def _osr(osr):
    if isinstance(osr, (bool, np.bool_)) or not isinstance(osr, (int, np.integer)) or osr < 2:
        raise ValueError(f"OSR must be an integer of at least 2, not {osr!r}")
    return int(osr)
