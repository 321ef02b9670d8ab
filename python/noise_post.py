import math
import os
import re
import sys
from pathlib import Path

import numpy as np

import parabolic

BOLTZMANN = 1.380649e-23
OSR = 1000
CLOCK_HZ = 66.7e6
CS_RANGE_FF = (30.0, 70.0)
CG_RANGE_FF = (5.0, 150.0)

# The core (OTA, boosters, CMFB) lies between the two choppers, and its devices are matched by the core instance,
# because the extracted core names them by number. Flicker of any other device but the bias is counted unchopped.
CHOPPED_BLOCK = re.compile(r"x(core|bias)\d*")


def noise_gain(osr=OSR):
    """Sum of the squared filter weights, each weight normalized by the sum of all."""
    weights = parabolic.weights(osr) / parabolic.norm(osr)
    return float(np.sum(weights**2))


def chop_sequence(osr=OSR):
    """+1, -1, +1, ... with the straight state in the first cycle after rst."""
    return np.where(np.arange(osr) % 2 == 0, 1.0, -1.0)


def response(frequency, osr=OSR, chopped=True, clock_hz=CLOCK_HZ):
    """|H(f)|^2 of the normalized weights, times the chop sequence when chopped."""
    taps = parabolic.weights(osr) / parabolic.norm(osr)
    if chopped:
        taps = taps * chop_sequence(osr)
    folded = fold(np.asarray(frequency, dtype=float), clock_hz)
    power = np.empty_like(folded)
    phase = -2j * math.pi * np.arange(osr) / clock_hz
    for start in range(0, folded.size, 2048):
        block = folded[start:start + 2048]
        power[start:start + 2048] = np.abs(np.sum(np.exp(np.outer(block, phase)) * taps, axis=1)) ** 2
    return power


def fold(frequency, clock_hz=CLOCK_HZ):
    """Frequency folded into [0, clock/2]."""
    remainder = np.mod(frequency, clock_hz)
    return np.minimum(remainder, clock_hz - remainder)


def interpolate(frequency, density, at):
    """Density at the frequencies at, power law between the file's points and zero outside its band."""
    log_density = np.log(np.maximum(density, 1e-300))
    inside = (at >= frequency[0]) & (at <= frequency[-1])
    result = np.zeros_like(at)
    result[inside] = np.exp(np.interp(np.log(at[inside]), np.log(frequency), log_density))
    result[result < 1e-290] = 0.0
    return result


def filtered_power(frequency, density, osr=OSR, chopped=True, clock_hz=CLOCK_HZ):
    """Integral of density(f) |H(f)|^2 df over the band of the spectrum, aliases included.

    The band is folded into [0, clock/2], where |H|^2 is evaluated once on a grid that resolves its lobes
    (clock / osr wide) and the density's lower edge.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    half = clock_hz / 2
    edges = fold(np.array([frequency[0], frequency[-1]]), clock_hz)
    grid = np.concatenate([
        np.linspace(0.0, half, 32 * osr + 1),
        np.geomspace(frequency[0], half, 4000) if frequency[0] < half else [],
        edges,
        edges * (1 - 1e-12),
    ])
    grid = np.unique(np.clip(grid, 0.0, half))

    aliased = interpolate(frequency, density, grid)
    for k in range(1, int(frequency[-1] // clock_hz) + 2):
        aliased += interpolate(frequency, density, k * clock_hz - grid)
        aliased += interpolate(frequency, density, k * clock_hz + grid)
    integrand = aliased * response(grid, osr, chopped, clock_hz)
    return float(np.sum(0.5 * (integrand[1:] + integrand[:-1]) * np.diff(grid)))


def read_columns(path):
    """Names and rows of an ngspice wrdata file written with wr_vecnames."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 2:
        raise ValueError(f"{path}: no data")
    names = lines[0].split()
    try:
        rows = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise ValueError(f"{path}: rows do not match the {len(names)} names")
    if not np.all(np.isfinite(rows)) or np.any(rows < 0):
        raise ValueError(f"{path}: a value is negative or not finite")
    return names, rows


def read_capacitors(path):
    """Cs and Cg in farads."""
    fields = Path(path).read_text().split()
    if len(fields) != 2:
        raise ValueError(f"{path}: expected Cs and Cg in fF, found {len(fields)} fields")
    try:
        cs_ff, cg_ff = (float(field) for field in fields)
    except ValueError:
        raise ValueError(f"{path}: unreadable capacitance {fields}") from None
    for name, value, (low, high) in (("Cs", cs_ff, CS_RANGE_FF), ("Cg", cg_ff, CG_RANGE_FF)):
        if not math.isfinite(value) or not low <= value <= high:
            raise ValueError(f"{path}: {name} of {value} fF is outside {low} to {high} fF")
    return cs_ff * 1e-15, cg_ff * 1e-15


def white_power(path):
    """Integrated output noise in V2 less every flicker term, from a totals file of one row."""
    names, rows = read_columns(path)
    if rows.shape[0] != 1 or "onoise_total" not in names:
        raise ValueError(f"{path}: not one row of integrated noise")
    values = rows[0]
    total = values[names.index("onoise_total")] ** 2
    flicker = sum(value**2 for name, value in zip(names, values)
                  if name.startswith("onoise_total_") and name.endswith("_flicker"))
    white = total - flicker
    if not white > 0:
        raise ValueError(f"{path}: no white noise left after the flicker terms")
    return white


def flicker_spectra(path):
    """Frequency and the chopped and unchopped flicker densities in V2/Hz."""
    names, rows = read_columns(path)
    frequency = rows[:, 0]
    if names[0] != "frequency" or rows.shape[0] < 10 or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: no rising frequency column")
    chopped = np.zeros_like(frequency)
    plain = np.zeros_like(frequency)
    count = 0
    for index, name in enumerate(names):
        if not (name.startswith("onoise_") and name.endswith("_flicker")):
            continue
        count += 1
        path_parts = name[len("onoise_"):].split(".")
        if any(CHOPPED_BLOCK.fullmatch(part) for part in path_parts):
            chopped += rows[:, index] ** 2
        else:
            plain += rows[:, index] ** 2
    if count == 0 or not np.any(chopped > 0):
        raise ValueError(f"{path}: no flicker terms of the chopped blocks")
    return frequency, chopped, plain


def ktc_part(cs, temp_c, osr=OSR):
    return 2 * BOLTZMANN * (temp_c + 273.15) / cs * noise_gain(osr)


def swap_part(hold_v2, cs, cg, osr=OSR):
    return (2 * cg / cs) ** 2 * hold_v2 * noise_gain(osr)


def estimate(folder, temp_c, osr=OSR):
    """Parts in V2, input-referred, for one conversion."""
    folder = Path(folder)
    cs, cg = read_capacitors(folder / "noise_capacitors.txt")
    frequency, chopped, plain = flicker_spectra(folder / "noise_flicker.txt")
    across = white_power(folder / "noise_integrating.txt")
    # The charge that a swap moves alternates in sign from one swap to the next, so the slow part of the
    # holding-state noise is chopped like the offset and only its white part is frozen sample by sample.
    hold = white_power(folder / "noise_holding.txt")
    flicker = (filtered_power(frequency, chopped, osr, chopped=True)
               + filtered_power(frequency, plain, osr, chopped=False))
    return {
        "cs_ff": cs * 1e15,
        "cg_ff": cg * 1e15,
        "ktc": ktc_part(cs, temp_c, osr),
        "white": across * noise_gain(osr),
        "flicker": flicker,
        "swap": swap_part(hold, cs, cg, osr),
    }


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        parts = estimate(folder, temp_c)
    except (KeyError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    noise = [parts[name] for name in ("ktc", "white", "flicker", "swap")]
    if not all(math.isfinite(value) and value >= 0 for value in noise):
        print(f"error: a noise part is negative or not finite: {noise}", file=sys.stderr)
        return 1
    print(f"cs_ff = {parts['cs_ff']:.4g}")
    print(f"cg_ff = {parts['cg_ff']:.4g}")
    for name in ("ktc", "white", "flicker", "swap"):
        print(f"{name}_uv2 = {1e12 * parts[name]:.4g}")
    print(f"input_uv = {1e6 * math.sqrt(sum(noise)):.4g}")
    print("note: input_uv is an estimate from .noise plus sampled kTC, because ngspice has no periodic noise analysis")
    return 0


if __name__ == "__main__":
    sys.exit(main())
