"""The model against one transistor conversion, with the transistors' bits forced into the model."""

import dataclasses
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model  # noqa: E402
import model_params  # noqa: E402

VIN = 0.17
OSR = 128


def compare(transistor_states, model_states):
    """Largest difference at the end of each cycle (V). transistor_states holds one more sample, the reset state."""
    ends = np.asarray(transistor_states)[1:OSR + 1]
    modelled = np.asarray(model_states)
    if len(ends) != OSR or len(modelled) != OSR:
        raise model.ModelError(f"expected {OSR} cycle ends, got {len(ends)} and {len(modelled)}")
    return np.abs(modelled - ends)


def step_terms(states, bits):
    """Per-cycle steps regressed on a constant, the bit of the step, the two bits before it, the state and the chop.

    states[n] is the state after cycle n, whose bit is bits[n]. The model has no memory of earlier bits beside the
    pixel bus, so a term of the earlier bits that the transistors show and the model lacks ramps open loop.
    """
    states = np.asarray(states, float)
    signs = 2 * np.asarray(bits) - 1
    n = np.arange(2, len(states) - 1)
    rows = np.column_stack([np.ones(len(n)), signs[n + 1], signs[n], signs[n - 1], states[n], (-1.0) ** n])
    coefficients, *_ = np.linalg.lstsq(rows, states[n + 1] - states[n], rcond=None)
    return coefficients


def main():
    try:
        setting = model_params.environment()
        folder = Path(setting["dir"])
        parameters, column = model_params.parameters(setting)

        # TRANSISTORS
        model_params.simulate(folder / "agreement", "model/column_run.sp", setting,
                              {"vin": VIN, "cycles": OSR + 1})
        _, states, bits, _ = model_params.cycles(folder / "agreement/column_run.txt", model_params.TRISE0_NS)
        if len(states) < OSR + 1:
            raise model.ModelError(f"the transistor run gave {len(states)} cycles, not {OSR + 1}")

        # MODEL WITH THE SAME BITS
        # The transistors are silent in a transient, so the model runs without its noise.
        forced = (bits[:OSR] + 1) // 2
        quiet = dataclasses.replace(parameters, sigma=0.0)
        conversion, = model.convert(folder / "agreement", quiet, [VIN], OSR, bits=forced)
        error = compare(states, conversion.states)
    except (model.ModelError, OSError, ValueError) as failure:
        print(f"agreement failed: {failure}", file=sys.stderr)
        return 1
    np.savetxt(folder / "agreement/states.txt", np.column_stack([states[1:OSR + 1], conversion.states, forced]),
               header="transistor_v model_v bit")
    print(f"max_error_mv = {1e3 * error.max():.4g}")
    print(f"final_error_mv = {1e3 * error[-1]:.4g}")
    print(f"a = {parameters.a:.6g}")
    print(f"a_hold = {column['a_hold']:.6g}")
    for name, run in (("transistor", states[1:OSR + 1]), ("model", conversion.states)):
        _, _, previous, before, state, _ = step_terms(run, forced)
        print(f"{name}_previous_bit_mv = {1e3 * previous:.4g}")
        print(f"{name}_bit_before_mv = {1e3 * before:.4g}")
        print(f"{name}_leakage = {1 + state:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
