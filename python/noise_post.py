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

# The device model's induced gate noise (igig) keeps rising past a device's transit frequency, where the
# quasi-static model no longer holds, so the OTA devices' igig is integrated only up to their own transit frequency.
OTA_BLOCK = re.compile(r"xcore\d*")
FLICKER_SUFFIXES = ("_flicker", "_1overf")
# ngspice's show command prints device names cut to this length
SHOWN_NAME = 21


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


def band_power(frequency, density, top=None):
    """Integral of a density from the first frequency to top (the last by default), as a power law between points."""
    total = 0.0
    for f1, f2, s1, s2 in zip(frequency[:-1], frequency[1:], density[:-1], density[1:]):
        if top is not None and f1 >= top:
            break
        end = f2 if top is None else min(f2, top)
        if s1 > 0 and s2 > 0:
            slope = math.log(s2 / s1) / math.log(f2 / f1)
            if abs(slope + 1) < 1e-9:
                total += s1 * f1 * math.log(end / f1)
            else:
                total += s1 * f1 / (slope + 1) * ((end / f1) ** (slope + 1) - 1)
        else:
            at_end = s1 + (s2 - s1) * (end - f1) / (f2 - f1)
            total += 0.5 * (s1 + at_end) * (end - f1)
    return total


def read_transit(path):
    """Transit frequency (Hz) of each MOS device, by its name as ngspice's show command prints it.

    A name that two devices share after the cut maps to None, and so does a value that is not a number.
    """
    text = Path(path).read_text()
    found, names = {}, []
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["device"]:
            names = fields[1:]
        elif fields[:1] == ["fug"]:
            if len(fields) - 1 != len(names):
                raise ValueError(f"{path}: {len(fields) - 1} transit frequencies for {len(names)} devices")
            for name, field in zip(names, fields[1:]):
                try:
                    value = float(field)
                except ValueError:
                    value = None
                found[name] = None if name in found or value is None or not math.isfinite(value) else value
            names = []
    if not found:
        raise ValueError(f"{path}: no transit frequencies")
    return found


def transit_frequency(device, transit):
    shown = [name for name in transit if device.startswith(name) and (len(name) >= SHOWN_NAME or device == name)]
    if len(shown) != 1 or transit[shown[0]] is None:
        raise ValueError(f"no single transit frequency for {device}")
    return max(transit[shown[0]], 0.0)


def noise_terms(names, rows):
    """Each device's noise sources in V2/Hz, without the device totals and the sum."""
    listed = set(names)
    totals = {name.rsplit("_", 1)[0] for name in names if name.rsplit("_", 1)[0] in listed}
    terms = {}
    for index, name in enumerate(names):
        if name.startswith("onoise_") and name != "onoise_spectrum" and name not in totals:
            terms[name[len("onoise_"):]] = terms.get(name[len("onoise_"):], 0.0) + rows[:, index] ** 2
    return terms


def white_power(path, transit):
    """White output noise in V2 over the sweep, with each OTA device's igig cut at its transit frequency.

    Returns the white power, the power that the cut drops, the transit frequency of the device that loses most and
    the top of the sweep.
    """
    names, rows = read_columns(path)
    frequency = rows[:, 0]
    if names[0] != "frequency" or rows.shape[0] < 10 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError(f"{path}: no rising frequency column")
    if "onoise_spectrum" not in names:
        raise ValueError(f"{path}: no onoise_spectrum")
    terms = noise_terms(names, rows)
    spectrum = rows[:, names.index("onoise_spectrum")] ** 2
    if not terms or not np.allclose(sum(terms.values()), spectrum, rtol=1e-4, atol=0):
        raise ValueError(f"{path}: the noise terms do not add up to onoise_spectrum")

    white, dropped, worst = 0.0, 0.0, (0.0, 0.0)
    for name, density in terms.items():
        if name.endswith(FLICKER_SUFFIXES):
            continue
        whole = band_power(frequency, density)
        device = name[:-len("_igig")]
        if name.endswith("_igig") and any(OTA_BLOCK.fullmatch(part) for part in device.split(".")):
            cut = transit_frequency(device, transit)
            kept = band_power(frequency, density, cut)
            dropped += whole - kept
            worst = max(worst, (whole - kept, cut))
            whole = kept
        white += whole
    if not white > 0:
        raise ValueError(f"{path}: no white noise")
    return white, dropped, worst[1], frequency[-1]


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
        if not (name.startswith("onoise_") and name.endswith(FLICKER_SUFFIXES)):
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
    """Parts in V2, input-referred, for one conversion, with what the cut at the transit frequencies drops."""
    folder = Path(folder)
    cs, cg = read_capacitors(folder / "noise_capacitors.txt")
    transit = read_transit(folder / "noise_transit.txt")
    frequency, chopped, plain = flicker_spectra(folder / "noise_flicker.txt")
    across, across_dropped, _, _ = white_power(folder / "noise_integrating.txt", transit)
    # The charge that a swap moves alternates in sign from one swap to the next, so the slow part of the
    # holding-state noise is chopped like the offset and only its white part is frozen sample by sample.
    hold, hold_dropped, cut, top = white_power(folder / "noise_holding.txt", transit)
    flicker = (filtered_power(frequency, chopped, osr, chopped=True)
               + filtered_power(frequency, plain, osr, chopped=False))
    return {
        "cs_ff": cs * 1e15,
        "cg_ff": cg * 1e15,
        "ktc": ktc_part(cs, temp_c, osr),
        "white": across * noise_gain(osr),
        "flicker": flicker,
        "swap": swap_part(hold, cs, cg, osr),
        "cut_dropped": across_dropped * noise_gain(osr) + swap_part(hold_dropped, cs, cg, osr),
        "cut_hz": cut,
        "top_hz": top,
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
    print(f"cut_ghz = {1e-9 * parts['cut_hz']:.4g}")
    print(f"cut_dropped_uv2 = {1e12 * parts['cut_dropped']:.4g}")
    print(f"input_uv = {1e6 * math.sqrt(sum(noise)):.4g}")
    print("note: input_uv is an estimate from .noise plus sampled kTC, because ngspice has no periodic noise analysis")
    print(f"note: white noise is integrated to {1e-9 * parts['top_hz']:.4g} GHz, but the OTA devices' induced gate noise "
          "only to each device's transit frequency (cut_ghz where most is cut), which drops cut_dropped_uv2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
