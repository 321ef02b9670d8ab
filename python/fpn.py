"""One mismatch-derived column: its calibration conversions, its two-point trim and its residual errors."""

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
CHECKS = {"low": -0.16, "mid": 0.01, "high": 0.16, "end_low": -0.2, "end_high": 0.2}

# PIXEL BUS OF THE BENCHES
BUS_OHM = 5e3
BUS_F = 1.5e-12
PHI1_NS = 6.6


def leakage(gain_db, weight):
    """Charge left on the summing node a cycle, with the swap term 2Cg/(A Ci) taken as one Cs."""
    gain = 10 ** (gain_db / 20)
    return 1 - (1 + 2 * weight) / gain


def bus(cs):
    tau = BUS_OHM * (BUS_F + cs) * 1e9
    share = cs / (cs + BUS_F)
    return share * math.exp(-PHI1_NS / tau), (1 - share) * math.exp(-model_params.TPER_NS / tau)


def residuals(trim, decoded):
    return {name: 100 * (trim.correct(decoded[name]) - vin) / parabolic.FULL_SCALE for name, vin in CHECKS.items()}


def main():
    try:
        setting = model_params.environment()
        folder = Path(setting["dir"]) / "fpn"
        trip = model_params.comparator_trip(folder / "comparator", setting)
        gain_db = model_params.printed(model_params.simulate(folder / "gain", "benches/gain.sp", setting), "min_db")
        bi, bd, cs = model_params.capacitor_weights(folder / "capacitors", setting)
        k, r = bus(cs)
        column = model.Parameters(a=leakage(gain_db, bi), bi=bi, bd=bd, oc=0.0, o=0.0, k=k, r=r, voc=trip,
                                  sigma=0.0, tau=0.0, slew=1.0, window=7.5, v0=0.0, v0_slope=0.0,
                                  cm_gain=0.0, cm_pole=0.0)
        column.save(folder / "parameters.json")

        levels = list(calibration.NOMINAL) + list(CHECKS.values())
        conversions = model.convert(folder, column, levels, OSR, name="fpn")
        decoded = [parabolic.decode(conversion.bits, OSR) for conversion in conversions]
        trim, trimmed = calibration.trim_or_nominal([decoded[0]], [decoded[1]])
        if not trimmed:
            print("fpn: the trim refuses the column, which keeps the nominal decode", file=sys.stderr)
        checked = dict(zip(CHECKS, decoded[2:]))
        errors = residuals(trim, checked)
    except (model.ModelError, OSError, ValueError) as failure:
        print(f"fpn failed: {failure}", file=sys.stderr)
        return 1
    for name in ("low", "mid", "high", "end_low", "end_high"):
        print(f"residual_{name}_pct = {errors[name]:.5g}")
    print(f"raw_mid_pct = {100 * (checked['mid'] - CHECKS['mid']) / parabolic.FULL_SCALE:.5g}")
    print(f"trip_mv = {1e3 * trip:.4g}")
    print(f"gain_trim = {trim.gain:.6g}")
    print(f"trimmed = {int(trimmed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
