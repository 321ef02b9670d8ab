import sys

import numpy as np

from runlog import main_worst, run_dir

GROUPS = {"error_pct": (["error_rise_pct", "error_fall_pct"], max)}

# settle.sp timing
OPEN_NS = 5.55
FINAL_NS = (52.55, 53.55)
FIT_SPAN = (0.1, 0.005)


def time_constant(time_ns, state):
    """Time constant of the linear settling, from the error envelope between 10% and 0.5% of the step."""
    final = np.mean(state[(time_ns >= FINAL_NS[0]) & (time_ns <= FINAL_NS[1])])
    start = np.interp(OPEN_NS - 0.05, time_ns, state)
    error = np.abs(state - final) / abs(final - start)

    # The envelope from each instant to the end, so that ringing leaves no zero crossings in the fit.
    envelope = np.maximum.accumulate(error[::-1])[::-1]
    span = (time_ns > OPEN_NS) & (envelope <= FIT_SPAN[0]) & (envelope >= FIT_SPAN[1])
    if np.count_nonzero(span) < 5:
        raise ValueError("the step does not settle through 10% to 0.5% of its size")
    slope = np.polyfit(time_ns[span], np.log(envelope[span]), 1)[0]
    if slope >= 0:
        raise ValueError("the error does not decay")
    return -1 / slope


def tau_ns(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 4 or len(data) < 100 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: expected time and state columns for the rising and falling steps")
    time_ns = data[:, 0] * 1e9
    if time_ns[-1] < FINAL_NS[1]:
        raise ValueError(f"{path} ends at {time_ns[-1]:.2f} ns, before {FINAL_NS[1]} ns")
    return max(time_constant(time_ns, data[:, 1]), time_constant(time_ns, data[:, 3]))


def main():
    code = main_worst(GROUPS)
    try:
        print(f"tau_ns = {tau_ns(run_dir() / 'settle_waves.txt'):.4g}")
    except (OSError, RuntimeError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return code


if __name__ == "__main__":
    sys.exit(main())
