"""SNR of the model over 64 DC inputs at OSR 1000, with its parameters from the block decks."""

import dataclasses
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import calibration  # noqa: E402
import model  # noqa: E402
import model_params  # noqa: E402
import parabolic  # noqa: E402

OSR = 1000
INPUTS = 64
OFFSET_3SIGMA = 0.050     # comparator offset budget at 3 sigma (V)
SLOPE_SPAN = 50e-6
SLOPE_POINTS = 21


def inputs(count=INPUTS, full_scale=parabolic.FULL_SCALE):
    return np.linspace(-full_scale / 2, full_scale / 2, count)


def snr_db(vin, decoded, full_scale=parabolic.FULL_SCALE):
    """Full scale over the rms deviation from the best-fit line."""
    vin, decoded = np.asarray(vin, float), np.asarray(decoded, float)
    if len(vin) < 3 or len(vin) != len(decoded) or not np.all(np.isfinite(decoded)):
        raise ValueError("snr needs at least three finite conversions, one for each input")
    slope, intercept = np.polyfit(vin, decoded, 1)
    deviation = decoded - (slope * vin + intercept)
    return 20 * math.log10(full_scale / np.sqrt(np.mean(deviation ** 2)))


def slope(vin, decoded):
    return np.polyfit(np.asarray(vin, float), np.asarray(decoded, float), 1)[0]


def leakage_difference_pct(column, hold):
    """The column's a less the hold run's, in % of the state a cycle; positive where the column keeps more."""
    return 100 * (column - hold)


def decode(conversions):
    return np.array([parabolic.decode(conversion.bits, OSR) for conversion in conversions])


def main():
    try:
        setting = model_params.environment()
        folder = Path(setting["dir"]) / "snr"
        parameters, column = model_params.parameters(setting)
        seed = int(setting.get("seed") or 1)

        # LINEARITY WITH NOISE
        levels = inputs()
        conversions = model.convert(folder, parameters, levels, OSR, seed=seed, name="snr")
        decoded = decode(conversions)
        result = snr_db(levels, decoded)
        line = np.polyval(np.polyfit(levels, decoded, 1), levels)
        np.savetxt(folder / "linearity.txt", np.column_stack([levels, decoded, decoded - line]),
                   header="vin_v decoded_v deviation_v")

        # PEAK STATE WITH THE COMPARATOR OFFSET AT 3 SIGMA
        peak = 0.0
        for trip in (OFFSET_3SIGMA, -OFFSET_3SIGMA):
            shifted = dataclasses.replace(parameters, voc=trip)
            for conversion in model.convert(folder, shifted, levels, OSR, seed=seed, name="peak"):
                peak = max(peak, float(np.max(np.abs(conversion.states))))

        # SLOPE AROUND THE CALIBRATION LEVELS
        quiet = dataclasses.replace(parameters, sigma=0.0)
        slopes = {}
        for name, level in zip(("low", "high"), calibration.NOMINAL):
            sweep = level + np.linspace(-SLOPE_SPAN, SLOPE_SPAN, SLOPE_POINTS)
            slopes[name] = slope(sweep, decode(model.convert(folder, quiet, sweep, OSR, name=f"slope_{name}")))
    except (model.ModelError, OSError, ValueError) as failure:
        print(f"snr failed: {failure}", file=sys.stderr)
        return 1
    print(f"snr_db = {result:.4g}")
    print(f"peak_state_v = {peak:.4g}")
    print(f"slope_low = {slopes['low']:.4g}")
    print(f"slope_high = {slopes['high']:.4g}")
    print(f"leakage_column = {column['a']:.6g}")
    print(f"leakage_hold = {column['a_hold']:.6g}")
    print(f"leakage_difference_pct = {leakage_difference_pct(column['a'], column['a_hold']):.4g}")
    print("note: snr_db is the real-number model's, with parameters from block decks at this corner")
    return 0


if __name__ == "__main__":
    sys.exit(main())
