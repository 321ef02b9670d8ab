"""Comparator decisions sampled from a transistor run, for the Python cross-check of the decimator."""

from pathlib import Path

import numpy as np


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file as a dict of arrays: time, then one array per name."""
    path = Path(path)
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not numbers: {line[:60]!r}") from None
        if len(values) != 2 * len(names):
            raise ValueError(f"{path}:{number}: {len(values)} columns, expected {2 * len(names)}")
        rows.append(values)
    if len(rows) < 2:
        raise ValueError(f"{path} holds no waveform")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds a value that is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time does not increase")
    columns = {"time": time}
    for index, name in enumerate(names):
        columns[name] = data[:, 2 * index + 1]
    return columns


def falling_edges(time, clock, threshold):
    """Instants at which the clock falls through the threshold, interpolated."""
    above = clock > threshold
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = clock[index], clock[index + 1]
    return t0 + (v0 - threshold) * (t1 - t0) / (v0 - v1)


def sample_bits(columns, osr, start, vdd, lead=0.3e-9):
    """The bit at each of the first OSR falling clock edges after start, read lead before the edge.

    The decimator registers d on the falling edge of clk, so this is the bit that it uses.
    """
    threshold = vdd / 2
    edges = falling_edges(columns["time"], columns["clk"], threshold)
    edges = edges[edges > start]
    if len(edges) < osr:
        raise ValueError(f"only {len(edges)} falling clock edges after {start:g} s, expected {osr}")
    at = edges[:osr] - lead
    level = np.interp(at, columns["time"], columns["d"])
    undecided = np.abs(level - threshold) < 0.1 * vdd
    if np.any(undecided):
        first = int(np.argmax(undecided))
        raise ValueError(f"d is undecided ({level[first]:.3f} V) before clock edge {first}")
    return [int(value) for value in level > threshold]
