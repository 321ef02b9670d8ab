"""Figures of a transistor conversion: the RTL's decoded word and the Python cross-check."""

import os
import sys

import numpy as np

import bitstream
import parabolic
from runlog import run_dir


def figures(folder, stem, osr, start, vdd):
    columns = bitstream.read_wrdata(folder / f"{stem}_bits.txt", ["d", "clk", "vin"])
    vin = float(np.median(columns["vin"]))
    bits = bitstream.sample_bits(columns, osr, start, vdd)
    records = parabolic.read_words(folder / "decimator_word.txt", osr)
    word, rtl_bits = records[0]
    if bits[0] or rtl_bits[0]:
        raise ValueError("the first bit is not the forced 0 of the cycle in which rsts is released")
    vin_rtl = parabolic.word_to_volts(word, osr)
    vin_python = parabolic.decode(bits, osr)
    return {
        "vin_mv": 1e3 * vin_rtl,
        "error_pct": parabolic.error_pct(vin_rtl, vin),
        "python_error_pct": parabolic.error_pct(vin_python, vin),
        "bits_differ": sum(a != b for a, b in zip(bits, rtl_bits)),
        "ones": sum(bits),
    }


def report(measure):
    """Print the figures that measure(folder, vdd) returns, or the error, and give the exit code."""
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        result = measure(run_dir(), vdd)
    except (KeyError, OSError, RuntimeError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(stem, osr, start):
    return report(lambda folder, vdd: figures(folder, stem, osr, start, vdd))
