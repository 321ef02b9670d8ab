"""Datasheet plots from a sign-off run folder (make plots)."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

RUN = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/dercol")
OUT = Path("doc/plots")
CORNERS = ["tt", "ss_cold", "ff_hot"]


def finish(figure, axes, title, xlabel, ylabel, name):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / name, dpi=100)


def settle_step():
    figure, axes = plt.subplots(figsize=(6, 3.4))
    for corner, temp in [("tt", "27"), ("ss_cold", "85"), ("ff_hot", "-20")]:
        path = RUN / "spec" / "settle" / f"{corner}_temp_{temp}" / "settle_waves.txt"
        data = np.loadtxt(path, skiprows=1)
        time, rise = data[:, 0], data[:, 1]
        final, start = rise[time > time[-1] - 1e-9].mean(), rise[0]
        error = 100 * (rise - final) / (final - start)
        axes.plot(1e9 * time, error, label=f"{corner}, {temp} C")
    axes.axhspan(-0.2, 0.2, color="0.85", label="+-0.2% row")
    axes.set_xlim(4, 20)
    axes.set_ylim(-1, 1)
    finish(figure, axes, "Integrator step, largest rising step (schematic)",
           "time (ns); phi2 opens at 1.55 ns and the window closes 6.8 to 7.2 ns later", "error (% of step)",
           "settle_step.png")


def function_error():
    values = {}
    with open(RUN / "spec" / "values.csv") as table:
        for row in csv.DictReader(table):
            if row["row"] == "function":
                corner, vin = row["where"].split(" vin=")
                values.setdefault(corner, []).append((float(vin), float(row["value"])))
    figure, axes = plt.subplots(figsize=(6, 3.4))
    for corner in CORNERS:
        points = sorted(values.get(corner, []))
        if points:
            axes.plot([1e3 * vin for vin, _ in points], [error for _, error in points], "o-", label=corner)
    axes.axhline(2.0, color="0.5", linestyle="--", label="2% row")
    axes.axhline(1.5, color="0.5", linestyle=":", label="1.5% row at tt")
    finish(figure, axes, "128-cycle conversion, whole column (schematic)", "vin (mV)",
           "|decoded - vin| (% of 0.4 V)", "function_error.png")


if __name__ == "__main__":
    OUT.mkdir(parents=True, exist_ok=True)
    settle_step()
    function_error()
