"""Datasheet plots from a sign-off run folder (make plots)."""

import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import runlog

CORNERS = ["tt", "ss_cold", "ff_hot"]
POINT = re.compile(r"^(.+)_temp_(-?[0-9.]+)$")
NOISE_PARTS = ["ktc", "white", "flicker", "swap"]
FPN_FIGURES = [("raw_mid_pct", "mid, before"), ("residual_low_pct", "low, after"),
               ("residual_mid_pct", "mid, after"), ("residual_high_pct", "high, after")]
FPN_LIMIT_PCT = 0.05


def finish(figure, axes, title, xlabel, ylabel, path):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def found(run, pattern):
    paths = list(run.glob(pattern))
    if not paths:
        raise FileNotFoundError(f"no {run / pattern}")
    return paths


def point(name):
    """Corner and temperature of a point folder such as ss_cold_temp_-20.0."""
    match = POINT.match(name)
    if not match:
        raise ValueError(f"point folder {name} is not <corner>_temp_<celsius>")
    corner, temp = match.group(1), float(match.group(2))
    order = CORNERS.index(corner) if corner in CORNERS else len(CORNERS)
    return (order, corner, temp), f"{corner}, {temp:g} C"


def settle_step(run, out):
    figure, axes = plt.subplots(figsize=(6, 3.4))
    for corner, temp in [("tt", "27"), ("ss_cold", "85"), ("ff_hot", "-20")]:
        path = run / "spec" / "settle" / f"{corner}_temp_{temp}" / "settle_waves.txt"
        data = np.loadtxt(path, skiprows=1)
        time, rise = data[:, 0], data[:, 1]
        final, start = rise[time > time[-1] - 1e-9].mean(), rise[0]
        error = 100 * (rise - final) / (final - start)
        axes.plot(1e9 * time, error, label=f"{corner}, {temp} C")
    axes.axhspan(-0.2, 0.2, color="0.85", label="+-0.2% row")
    axes.set_xlim(4, 20)
    axes.set_ylim(-1, 1)
    finish(figure, axes, "Integrator step, largest rising step (extracted core)",
           "time (ns); phi2 opens at 1.55 ns and the window closes 6.8 to 7.2 ns later", "error (% of step)",
           out / "settle_step.png")


def function_error(run, out):
    values = {}
    with open(run / "spec" / "values.csv") as table:
        for row in csv.DictReader(table):
            if row["row"] == "function":
                corner, vin = row["where"].split(" vin=")
                values.setdefault(corner, []).append((float(vin), float(row["value"])))
    figure, axes = plt.subplots(figsize=(6, 3.4))
    for corner in CORNERS:
        if corner not in values:
            raise ValueError(f"no function rows at {corner} in {run / 'spec' / 'values.csv'}")
        points = sorted(values[corner])
        axes.plot([1e3 * vin for vin, _ in points], [error for _, error in points], "o-", label=corner)
    axes.axhline(2.0, color="0.5", linestyle="--", label="2% row")
    axes.axhline(1.5, color="0.5", linestyle=":", label="1.5% row at tt")
    finish(figure, axes, "128-cycle conversion (core extracted, rest schematic)", "vin (mV)",
           "|decoded - vin| (% of 0.4 V)", out / "function_error.png")


def linearity(run, out):
    traces = []
    for path in found(run, "spec/snr/*/snr/linearity.txt"):
        # A row without a temperature list runs at the corner's own temperature, in a folder named after the
        # corner alone, which repeats a point that the temperature rows already hold.
        if path.parent.parent.name in CORNERS:
            continue
        data = np.loadtxt(path, comments="#", ndmin=2)
        if data.shape[1] != 3 or len(data) < 2 or not np.all(np.isfinite(data)):
            raise ValueError(f"{path} is not finite columns of vin_v decoded_v deviation_v")
        traces.append((*point(path.parent.parent.name), data))
    if not traces:
        raise ValueError(f"{run}: no linearity file at a corner and temperature")
    figure, axes = plt.subplots(figsize=(6, 3.4))
    for _, label, data in sorted(traces, key=lambda trace: trace[0]):
        axes.plot(1e3 * data[:, 0], 1e6 * data[:, 2], ".-", label=label)
    axes.axhline(0.0, color="0.5", linewidth=0.8)
    finish(figure, axes, "Deviation from the best-fit line over the DC inputs (model)", "vin (mV)",
           "deviation (uV)", out / "linearity.png")


def noise_parts(run, out):
    points = []
    for path in found(run, "spec/noise/*/post.log"):
        names = [f"{part}_uv2" for part in NOISE_PARTS] + ["input_uv"]
        try:
            values = runlog.require(runlog.read_figures(path), names)
        except ValueError as error:
            raise ValueError(f"{path}: {error}") from None
        points.append((*point(path.parent.name), values))
    figure, axes = plt.subplots(figsize=(6, 3.4))
    groups = np.arange(len(NOISE_PARTS) + 1)
    width = 0.8 / len(points)
    for index, (_, label, values) in enumerate(sorted(points, key=lambda item: item[0])):
        bars = values[:-1] + [values[-1] ** 2]
        axes.bar(groups + (index - (len(points) - 1) / 2) * width, bars, width,
                 label=f"{label}: {values[-1]:.3g} uV rms")

    # Log scale, because flicker sits three decades under the swap term.
    axes.set_yscale("log")
    axes.set_xticks(groups, NOISE_PARTS + ["total"])
    finish(figure, axes, "Input-referred noise (estimate from .noise plus sampled kTC)", "part",
           "variance (uV$^2$)", out / "noise_parts.png")


def fpn(run, out):
    samples = {}
    for path in found(run, "spec/fpn/*_sample_*/command.log"):
        corner = path.parent.name.split("_sample_")[0]
        try:
            values = runlog.require(runlog.read_figures(path), [name for name, _ in FPN_FIGURES])
        except ValueError as error:
            raise ValueError(f"{path}: {error}") from None
        samples.setdefault(corner, []).append(values)
    figure, axes = plt.subplots(figsize=(6, 3.4))
    for index, corner in enumerate(sorted(samples)):
        values = np.array(samples[corner])
        spread = np.linspace(-0.15, 0.15, len(values)) + 0.05 * index
        for column in range(len(FPN_FIGURES)):
            axes.plot(column + spread, values[:, column], "o", markersize=3, color=f"C{index}",
                      label=f"{corner}, {len(values)} samples" if column == 0 else None)
    axes.axhline(FPN_LIMIT_PCT, color="0.5", linestyle="--", label="0.05% FS rms row")
    axes.axhline(-FPN_LIMIT_PCT, color="0.5", linestyle="--")
    axes.set_xticks(range(len(FPN_FIGURES)), [label for _, label in FPN_FIGURES])
    finish(figure, axes, "Column error before and after two-point trim (model)", "input, trim",
           "error (% FS)", out / "fpn.png")


def main(run, out):
    out.mkdir(parents=True, exist_ok=True)
    try:
        for plot in (settle_step, function_error, linearity, noise_parts, fpn):
            plot(run, out)
    except (OSError, ValueError, KeyError, IndexError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/dercol"), Path("doc/plots")))
