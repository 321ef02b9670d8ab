from pathlib import Path

import numpy as np

NAMES = ["time", "clk", "rst", "rsts", "phi2", "chop1", "chop2", "d", "decide"]


def bare_name(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name.rsplit(".", 1)[-1]


def read_waveforms(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path} is empty")

    # HEADER
    header = [bare_name(field) for field in lines[0].split()]
    for name in NAMES:
        if header.count(name) != 1:
            raise ValueError(f"{path}: header {lines[0].strip()!r} must name {name} exactly once")

    # ROWS
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not numbers: {line[:60]!r}") from None
    if len(rows) < 2:
        raise ValueError(f"{path} holds no waveform")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds a value that is not finite")
    columns = {name: data[:, header.index(name)] for name in NAMES}
    if np.any(np.diff(columns["time"]) <= 0):
        raise ValueError(f"{path}: time does not increase")
    return columns


def crossings(time, wave, threshold, rising):
    """Instants at which a waveform rises (or falls) through the threshold, interpolated."""
    above = wave > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def between(edges, start, stop):
    return edges[(edges > start) & (edges < stop)]


def release(waves, vdd):
    """The instant rst falls for the last time."""
    releases = crossings(waves["time"], waves["rst"], vdd / 2, rising=False)
    if len(releases) == 0:
        raise ValueError(f"rst never falls through {vdd / 2:.3g} V")
    if waves["rst"][-1] > vdd / 2:
        raise ValueError("rst is asserted again at the end of the run")
    return releases[-1]


def figures(path, vdd, least_cycles=1):
    return margins(read_waveforms(path), vdd, least_cycles, path)


def margins(waves, vdd, least_cycles=1, path="timing record"):
    time = waves["time"]
    threshold = vdd / 2

    def edges(name, rising):
        return crossings(time, waves[name], threshold, rising)

    # CYCLES AFTER RESET
    # The first clk rise after rst falls takes it, and clkgen releases the column (rsts) at the end of that phi1.
    released = release(waves, vdd)
    rises = edges("clk", rising=True)
    rises = rises[rises > released]
    if len(rises) < least_cycles + 1:
        raise ValueError(
            f"{path}: {max(len(rises) - 1, 0)} whole clock cycles after rst falls at "
            f"{1e9 * released:.2f} ns, expected at least {least_cycles}"
        )

    falls = edges("clk", rising=False)
    decisions = edges("decide", rising=False)
    phi2_rises = edges("phi2", rising=True)
    chop_falls = {name: edges(name, rising=False) for name in ("chop1", "chop2")}
    chop_rises = {name: edges(name, rising=True) for name in ("chop1", "chop2")}
    d_edges = np.sort(np.concatenate([edges("d", rising=True), edges("d", rising=False)]))

    # RELEASE CYCLE
    # rsts falls between the clk fall and phi2, the flip-flop stays clear, so chop1 holds through the first phi2,
    # and d stays at the forced 0 until the comparator's first decision in the next cycle.
    take, first = rises[0], rises[1]
    where = f"the release cycle (clk rise at {1e9 * take:.3f} ns)"
    inside = (time >= take) & (time <= first)
    if waves["rsts"][np.searchsorted(time, take)] < threshold:
        raise ValueError(f"{path}: rsts is not asserted at the clk rise that takes rst")
    rsts_falls = between(edges("rsts", rising=False), take, first)
    release_fall = between(falls, take, first)
    release_phi2 = between(phi2_rises, take, first)
    if len(rsts_falls) != 1 or len(release_fall) == 0 or len(release_phi2) == 0:
        raise ValueError(f"{path}: {where} needs one rsts fall, a clk fall and a phi2 rise")
    if not release_fall[0] < rsts_falls[0] < release_phi2[0]:
        raise ValueError(f"{path}: rsts falls at {1e9 * rsts_falls[0]:.3f} ns, outside the gap before phi2")
    if np.min(waves["chop1"][inside]) < threshold or np.max(waves["chop2"][inside]) > threshold:
        raise ValueError(f"{path}: chop1 does not hold through {where}")
    if np.max(waves["d"][inside]) > threshold:
        raise ValueError(f"{path}: d is not held at 0 through {where}")

    # MARGINS A CYCLE
    # The flip-flop toggles from the cycle after the release, chop1 to chop2 first.
    to_swap, to_phi2, to_fall = [], [], []
    for number, (rise, next_rise) in enumerate(zip(rises[1:-1], rises[2:]), 1):
        where = f"cycle {number} (clk rise at {1e9 * rise:.3f} ns)"

        def first_edge(found, what):
            found = between(found, rise, next_rise)
            if len(found) == 0:
                raise ValueError(f"{path}: {where} has no {what}")
            return found

        fall = first_edge(falls, "clk fall")[0]
        decision = first_edge(decisions, "comparator decision")[0]
        phase, other = ("chop1", "chop2") if number % 2 else ("chop2", "chop1")
        swap_start = first_edge(chop_falls[phase], f"{phase} fall")[0]
        wrong = between(chop_falls[other], rise, next_rise)
        if len(wrong) and wrong[0] < swap_start:
            raise ValueError(f"{path}: {where}: {other} falls where {phase} should")
        swap_end = first_edge(chop_rises[other], f"{other} rise")[0]
        phi2 = first_edge(phi2_rises, "phi2 rise")[0]
        to_swap.append(swap_start - decision)
        to_phi2.append(phi2 - swap_end)

        # A d edge after the clock fall is late, and counts as a negative margin rather than dropping out.
        settled = between(d_edges, rise, next_rise)
        if len(settled):
            to_fall.append(fall - settled[-1])

    if not to_fall:
        raise ValueError(f"{path}: d never changes in the {len(rises) - 2} cycles after the release")
    return {
        "decision_to_swap_ns": 1e9 * min(to_swap),
        "swap_to_phi2_ns": 1e9 * min(to_phi2),
        "d_to_fall_ns": 1e9 * min(to_fall),
        "release_to_phi2_ns": 1e9 * (release_phi2[0] - rsts_falls[0]),
        "timing_cycles": len(rises) - 1,
    }
