"""Input-referred noise of one conversion from the noise bench's spectra and parts."""

import math
import os
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
OSR = 1000


def read_parts(path):
    fields = Path(path).read_text().split()
    if len(fields) != 3:
        raise ValueError(f"{path}: expected 3 numbers, found {len(fields)}")
    thermal, hold, cs_ff = (float(field) for field in fields)
    for name, value in (("thermal", thermal), ("hold", hold)):
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"{path}: {name} part is not a finite non-negative power: {value}")
    if not math.isfinite(cs_ff) or not 30 < cs_ff < 70:
        raise ValueError(f"{path}: sampling capacitor of {cs_ff} fF is out of range")
    return thermal, hold, cs_ff * 1e-15


def flicker_power(path):
    """Input-referred flicker power in V2 over the band of the file, from the devices' flicker terms only."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3:
        raise ValueError(f"{path}: too few lines")
    names = lines[0].split()
    data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    if data.ndim != 2 or data.shape[1] != len(names):
        raise ValueError(f"{path}: rows do not match the {len(names)} names")
    flicker = [index for index, name in enumerate(names) if name.endswith("_flicker")]
    if not flicker or "onoise_spectrum" not in names or "inoise_spectrum" not in names:
        raise ValueError(f"{path}: no flicker terms or no total spectra")
    frequency = data[:, 0]
    gain = data[:, names.index("onoise_spectrum")] / data[:, names.index("inoise_spectrum")]
    output = np.sum(data[:, flicker] ** 2, axis=1)
    density = output / gain**2
    if not np.all(np.isfinite(density)) or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: spectra are not finite or not in rising frequency")
    return float(np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(frequency)))


def input_noise(flicker_v2, thermal_uv2, cs, temp_c, osr=OSR):
    """Parts in uV2 and the total in uV. White parts get the parabolic filter's 6/(5 OSR), flicker gets one."""
    white_gain = 6 / (5 * osr)
    ktc = 1e12 * 2 * BOLTZMANN * (temp_c + 273.15) / cs * white_gain
    thermal = thermal_uv2 * white_gain
    flicker = 1e12 * flicker_v2
    return ktc, thermal, flicker, math.sqrt(ktc + thermal + flicker)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        thermal, hold, cs = read_parts(folder / "noise_parts.txt")
        flicker = flicker_power(folder / "noise_flicker.txt")
    except (KeyError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    ktc, thermal_part, flicker_part, total = input_noise(flicker, thermal, cs, temp_c)
    print(f"ktc_part_uv2 = {ktc:.6g}")
    print(f"thermal_part_uv2 = {thermal_part:.6g}")
    print(f"flicker_part_uv2 = {flicker_part:.6g}")
    print(f"input_uv = {total:.6g}")
    print("note: estimate from .noise plus sampled kTC (2kT/Cs per sample), since ngspice has no periodic noise analysis; "
          f"the holding state's {hold:.4g} uV2 per sample reaches only the comparator and is left out")
    return 0


if __name__ == "__main__":
    sys.exit(main())
