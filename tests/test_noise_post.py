import math
import shutil
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest
from scipy.special import sici

import noise_post

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KNOWN = CASES / "noise_known"
CLOCK_HZ = 66.7e6


def squared_weights(osr):
    """Sum of the squared weights in exact arithmetic, from h[n] = OSR + n(OSR-1) - n^2."""
    weights = [osr + n * (osr - 1) - n * n for n in range(osr)]
    return Fraction(sum(w * w for w in weights), sum(weights) ** 2)


def sampled_one_over_f(osr, low, high, chopped):
    """Variance of sum w[n] c[n] x[n] for x sampled from a 1/f density between low and high, in the time domain.

    The autocorrelation of the sampled sequence is the cosine integral Ci(2 pi high k / fs) - Ci(2 pi low k / fs).
    """
    taps = np.array([osr + n * (osr - 1) - n * n for n in range(osr)], dtype=float)
    taps /= taps.sum()
    if chopped:
        taps *= (-1.0) ** np.arange(osr)
    lag = np.arange(1, osr, dtype=float)
    covariance = sici(2 * math.pi * high * lag / CLOCK_HZ)[1] - sici(2 * math.pi * low * lag / CLOCK_HZ)[1]
    variance = math.log(high / low) * np.dot(taps, taps)
    for k in range(1, osr):
        variance += 2 * covariance[k - 1] * np.dot(taps[:-k], taps[k:])
    return variance


def write_spectrum(path, frequency, terms):
    """An ngspice noise spectrum: each term in V2/Hz, written as V/sqrt(Hz), with device totals and the sum."""
    names, columns = ["frequency"], [frequency]
    devices = {}
    for name, density in terms.items():
        devices.setdefault(name.rsplit("_", 1)[0], []).append(density)
        names.append("onoise_" + name)
        columns.append(np.sqrt(density))
    for device, parts in devices.items():
        names.append("onoise_" + device)
        columns.append(np.sqrt(sum(parts)))
    names.append("onoise_spectrum")
    columns.append(np.sqrt(sum(terms.values())))
    rows = np.column_stack(columns)
    Path(path).write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.12e}" for v in row) for row in rows) + "\n")


def write_transit(path, transit):
    shown = [(name[:21], value) for name, value in transit.items()]
    Path(path).write_text(" PSP103VA: A simulator independent device loaded with OSDI\n"
                          "     device " + " ".join(name for name, _ in shown) + "\n"
                          "        fug " + " ".join(f"{value:g}" for _, value in shown) + "\n")


def run_post(folder):
    return subprocess.run(
        [sys.executable, str(ROOT / "python" / "noise_post.py")],
        cwd=ROOT,
        env={"SIGNOFF_DIR": str(folder), "SIGNOFF_TEMP": "85", "PATH": "/usr/bin:/bin"},
        capture_output=True,
        text=True,
    )


def figures(stdout):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in stdout.splitlines() if " = " in line)}


# WHITE NOISE
@pytest.mark.parametrize("osr", [64, 128, 1000])
def test_noise_gain_is_the_sum_of_squared_weights(osr):
    assert noise_post.noise_gain(osr) == pytest.approx(float(squared_weights(osr)), rel=1e-12)
    assert noise_post.noise_gain(osr) == pytest.approx(6 / (5 * osr), rel=0.03)


@pytest.mark.parametrize("osr", [64, 128, 1000])
@pytest.mark.parametrize("chopped", [False, True])
def test_flat_spectrum_through_the_filter(osr, chopped):
    # A flat density over four clock periods, aliased onto the samples, is white with variance density * 4 fs.
    frequency = np.geomspace(50, 4 * CLOCK_HZ, 60)
    density = np.full_like(frequency, 1e-16)
    power = noise_post.filtered_power(frequency, density, osr, chopped=chopped)
    assert power == pytest.approx(1e-16 * 4 * CLOCK_HZ * float(squared_weights(osr)), rel=1e-3)


# CUT AT THE TRANSIT FREQUENCY
SWEEP = 50 * 10 ** (np.arange(97) / 10)   # 50 Hz to 199 GHz, 10 points a decade, as the deck
OTA = "n.xcore2.xota.xm1.nsg13_lv_pmos"
SWITCH = "n.xsmp2.xtp2.xm.nsg13_lv_nmos"


def test_band_power_of_power_laws():
    f = SWEEP
    low, high = f[0], f[-1]
    assert noise_post.band_power(f, np.full_like(f, 2e-18)) == pytest.approx(2e-18 * (high - low), rel=1e-12)
    assert noise_post.band_power(f, 3e-30 * f**2) == pytest.approx(1e-30 * (high**3 - low**3), rel=1e-9)
    assert noise_post.band_power(f, 1e-9 / f) == pytest.approx(1e-9 * math.log(high / low), rel=1e-9)
    # a top between two points of the sweep
    assert noise_post.band_power(f, 3e-30 * f**2, 1.234e9) == pytest.approx(1e-30 * (1.234e9**3 - low**3), rel=1e-9)
    assert noise_post.band_power(f, 3e-30 * f**2, 10.0) == 0.0


def cut_case(folder, transit_hz=1e9):
    """Flat channel noise of 1e-7 V2 on each device, and igig rising as f^2 with 1e-7 V2 below 1 GHz on each."""
    f = SWEEP
    per_hz = 1e-7 / (f[-1] - f[0])
    rising = 3e-7 / (1e27 - f[0] ** 3) * f**2
    write_spectrum(folder / "spectrum.txt", f, {
        f"{OTA}_idid": np.full_like(f, per_hz),
        f"{OTA}_igig": rising,
        f"{OTA}_flicker": 1e-9 / f,
        f"{SWITCH}_idid": np.full_like(f, per_hz),
        f"{SWITCH}_igig": rising,
    })
    write_transit(folder / "transit.txt", {SWITCH: 20.0, OTA: transit_hz})
    above = 1e-7 * (f[-1] ** 3 - 1e27) / (1e27 - f[0] ** 3)
    return folder / "spectrum.txt", folder / "transit.txt", above


def test_cut_drops_only_the_ota_gate_noise_above_its_transit_frequency(tmp_path):
    spectrum, transit, above = cut_case(tmp_path)
    white, dropped, cut, top = noise_post.white_power(spectrum, noise_post.read_transit(transit))
    # both flat parts, the OTA's igig below 1 GHz and the switch's igig over the whole sweep
    assert white == pytest.approx(3e-7 + above, rel=1e-6)
    assert dropped == pytest.approx(above, rel=1e-6)
    assert cut == 1e9 and top == pytest.approx(SWEEP[-1])


@pytest.mark.parametrize("transit_hz", [0.5e9, 2e9])
def test_cut_follows_the_transit_frequency(tmp_path, transit_hz):
    spectrum, transit, above = cut_case(tmp_path, transit_hz)
    white, *_ = noise_post.white_power(spectrum, noise_post.read_transit(transit))
    ota_igig = 1e-7 * (transit_hz**3 - SWEEP[0] ** 3) / (1e27 - SWEEP[0] ** 3)
    assert white == pytest.approx(2e-7 + ota_igig + 1e-7 + above, rel=1e-6)


def test_spectrum_that_does_not_add_up_fails(tmp_path):
    spectrum, transit, _ = cut_case(tmp_path)
    lines = spectrum.read_text().splitlines()
    names = lines[0].split()
    dropped = names.index(f"onoise_{SWITCH}_idid")
    kept = [" ".join(field for index, field in enumerate(line.split()) if index != dropped) for line in lines]
    spectrum.write_text("\n".join(kept) + "\n")
    with pytest.raises(ValueError, match="add up"):
        noise_post.white_power(spectrum, noise_post.read_transit(transit))


def test_ota_device_without_transit_frequency_fails(tmp_path):
    spectrum, transit, _ = cut_case(tmp_path)
    write_transit(transit, {SWITCH: 20.0})
    with pytest.raises(ValueError, match="transit frequency"):
        noise_post.white_power(spectrum, noise_post.read_transit(transit))
    transit.write_text("     device n.xcore2.xota.xm1.nsg\n        fug ?????????\n")
    with pytest.raises(ValueError, match="transit frequency"):
        noise_post.white_power(spectrum, noise_post.read_transit(transit))


def test_garbled_transit_file_fails(tmp_path):
    path = tmp_path / "transit.txt"
    path.write_text("     device n.xcore2.xota.xm1.nsg n.xsmp2.xtp2.xm.nsg13\n        fug 1e9\n")
    with pytest.raises(ValueError):
        noise_post.read_transit(path)
    path.write_text("no devices here\n")
    with pytest.raises(ValueError):
        noise_post.read_transit(path)


# CHOP SEQUENCE
@pytest.mark.parametrize("osr", [64, 128, 1000])
def test_chopped_constant_sums_to_zero(osr):
    chop = noise_post.chop_sequence(osr)
    assert chop[0] == 1 and chop[1] == -1
    assert int(np.dot(noise_post.parabolic.weights(osr), chop.astype(np.int64))) == 0
    assert noise_post.response(np.array([0.0]), osr, chopped=True)[0] < 1e-20
    assert noise_post.response(np.array([0.0]), osr, chopped=False)[0] == pytest.approx(1.0, rel=1e-12)


@pytest.mark.parametrize("osr", [128, 1000])
def test_one_over_f_chopped_against_the_time_domain(osr):
    frequency = np.geomspace(50, 5e9, 81)
    density = 1e-9 / frequency
    plain = noise_post.filtered_power(frequency, density, osr, chopped=False)
    chopped = noise_post.filtered_power(frequency, density, osr, chopped=True)
    plain_expected = 1e-9 * sampled_one_over_f(osr, 50, 5e9, chopped=False)
    chopped_expected = 1e-9 * sampled_one_over_f(osr, 50, 5e9, chopped=True)
    assert plain == pytest.approx(plain_expected, rel=1e-3)
    assert chopped == pytest.approx(chopped_expected, rel=1e-3)
    assert chopped / plain == pytest.approx(chopped_expected / plain_expected, rel=2e-3)
    assert chopped / plain < 0.01


def test_fold_into_the_first_half_period():
    folded = noise_post.fold(np.array([0.0, 10e6, 60e6, 66.7e6, 100.05e6, 133.4e6 + 5e6]))
    assert folded == pytest.approx([0.0, 10e6, 6.7e6, 0.0, 33.35e6, 5e6], abs=1e-3)


# PARTS BY HAND
def test_ktc_part_by_hand():
    # 2 kT / Cs = 2.01828e-7 V2 at 85 C and 49 fF, times 1.198804e-3 at OSR 1000
    assert noise_post.ktc_part(49e-15, 85.0) == pytest.approx(2.41953e-10, rel=1e-4)


def test_swap_part_by_hand():
    # (2 x 30 / 49)^2 = 1.499375, times 4e-7 V2 and 1.198804e-3
    assert noise_post.swap_part(4e-7, 49e-15, 30e-15) == pytest.approx(7.18985e-10, rel=1e-4)


def test_known_case():
    # Each white spectrum of the case holds 1e-7 V2 of the OTA's igig below its 1 GHz transit frequency, and more
    # above it that the cut drops.
    parts = noise_post.estimate(KNOWN, 85.0)
    gain = float(squared_weights(1000))
    assert (parts["cs_ff"], parts["cg_ff"]) == pytest.approx((49.0, 30.0))
    assert parts["ktc"] == pytest.approx(2.41953e-10, rel=1e-4)
    assert parts["white"] == pytest.approx(3e-7 * gain, rel=1e-6)
    assert parts["cut_hz"] == 1e9
    assert parts["swap"] == pytest.approx(7.18985e-10, rel=1e-4)
    # the amplifier's flicker is chopped and the switch's is not
    flicker = (1e-9 * sampled_one_over_f(1000, 50, 5e9, chopped=True)
               + 1e-12 * sampled_one_over_f(1000, 50, 5e9, chopped=False))
    assert parts["flicker"] == pytest.approx(flicker, rel=2e-3)


def test_whole_post_prints_the_estimate():
    result = run_post(KNOWN)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    parts = noise_post.estimate(KNOWN, 85.0)
    total = math.sqrt(sum(parts[name] for name in ("ktc", "white", "flicker", "swap")))
    assert printed["input_uv"] == pytest.approx(1e6 * total, rel=1e-3)
    assert printed["swap_uv2"] == pytest.approx(719.0, rel=1e-3)
    assert printed["cut_ghz"] == pytest.approx(1.0)
    assert printed["cut_dropped_uv2"] == pytest.approx(1e12 * parts["cut_dropped"], rel=1e-3)
    assert "estimate" in result.stdout and "periodic noise" in result.stdout and "transit frequency" in result.stdout


# INPUTS THAT MUST FAIL
def broken_case(tmp_path, name, replacement=None):
    folder = tmp_path / "case"
    shutil.copytree(KNOWN, folder)
    target = folder / name
    target.unlink()
    if replacement is not None:
        shutil.copy(CASES / replacement, target)
    return folder


def test_missing_spectrum_fails(tmp_path):
    result = run_post(broken_case(tmp_path, "noise_flicker.txt"))
    assert result.returncode != 0 and "error" in result.stderr


def test_garbled_spectrum_fails(tmp_path):
    result = run_post(broken_case(tmp_path, "noise_flicker.txt", "noise_flicker_garbled.txt"))
    assert result.returncode != 0 and "error" in result.stderr


def test_negative_noise_fails(tmp_path):
    result = run_post(broken_case(tmp_path, "noise_holding.txt", "noise_holding_negative.txt"))
    assert result.returncode != 0 and "error" in result.stderr


def test_missing_transit_frequencies_fail(tmp_path):
    result = run_post(broken_case(tmp_path, "noise_transit.txt"))
    assert result.returncode != 0 and "error" in result.stderr


def test_capacitance_out_of_range_fails(tmp_path):
    result = run_post(broken_case(tmp_path, "noise_capacitors.txt", "noise_capacitors_out_of_range.txt"))
    assert result.returncode != 0 and "error" in result.stderr
