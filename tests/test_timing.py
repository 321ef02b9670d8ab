import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import parabolic
import timing

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VDD = 1.2
PERIOD = 15e-9
HIGH = 7.5e-9
EDGE = 100e-12
FIRST_RISE = 5e-9
RELEASE = 15e-9  # clk is low from 12.5 to 20 ns

# NOMINAL EDGES
# Each is an offset from its cycle's clk rise, at vdd/2.
DECISION = 1.30e-9
SWAP = 2.55e-9
SWAP_GAP = 0.35e-9
PHI2 = HIGH + 0.42e-9
SETTLE = 1.52e-9
RSTS = HIGH + 0.25e-9  # the release, in the gap between the clk fall and phi2


def step(points, at, level):
    """Append a ramp of EDGE centred on at, from the last level to level."""
    points.append((at - EDGE / 2, points[-1][1]))
    points.append((at + EDGE / 2, level))


def waveforms(cycles, decision=None, swap=None, settle=None, skip=(), release=RSTS):
    """Breakpoints of every signal: rst falls at RELEASE, the next clk rise takes it, and rsts falls release after
    that rise. Then come cycles of clk, each with a decision, a chop swap and a phi2.

    decision, swap and settle give per-cycle offsets from the clk rise, and skip names (cycle, signal) pairs
    whose edge is left out of that cycle. Cycle 0 is the release cycle, whose phi2 is the first integration.
    """
    decision = decision or [DECISION] * cycles
    swap = swap or [SWAP] * cycles
    settle = settle or [SETTLE] * cycles
    rises = FIRST_RISE + PERIOD * np.arange(cycles + 4)
    take = int(np.argmax(rises > RELEASE))
    end = rises[take + cycles + 1] + 1e-9

    signals = {name: [(0.0, 0.0)] for name in timing.NAMES[1:]}
    signals["rst"] = [(0.0, VDD)]
    signals["rsts"] = [(0.0, VDD)]
    signals["decide"] = [(0.0, VDD)]
    signals["chop1"] = [(0.0, VDD)]
    step(signals["rst"], RELEASE, 0.0)

    chop = ["chop1", "chop2"]
    bit = 0
    for index, rise in enumerate(rises[: take + cycles + 2]):
        number = index - take
        step(signals["clk"], rise, VDD)
        step(signals["clk"], rise + HIGH, 0.0)
        if number == 0:
            if (0, "rsts") not in skip:
                step(signals["rsts"], rise + release, 0.0)
            if (0, "chop") in skip:
                step(signals["chop1"], rise + SWAP, 0.0)
                step(signals["chop2"], rise + SWAP + SWAP_GAP, VDD)
                chop.reverse()
            if (0, "d") in skip:
                step(signals["d"], rise + SETTLE, VDD)
                step(signals["d"], rise + HIGH + 0.6e-9, 0.0)
            step(signals["phi2"], rise + PHI2, VDD)
            step(signals["phi2"], rise + PERIOD - 0.3e-9, 0.0)
        if number < 1 or number > cycles:
            continue
        cycle = number - 1
        if (number, "decide") not in skip:
            step(signals["decide"], rise + decision[cycle], 0.0)
            step(signals["decide"], rise + HIGH + 0.2e-9, VDD)
        if (number, "chop") not in skip:
            step(signals[chop[0]], rise + swap[cycle], 0.0)
            step(signals[chop[1]], rise + swap[cycle] + SWAP_GAP, VDD)
            chop.reverse()
        if (number, "phi2") not in skip:
            step(signals["phi2"], rise + PHI2, VDD)
            step(signals["phi2"], rise + PERIOD - 0.3e-9, 0.0)
        if (number, "d") not in skip and number % 3:
            bit = 1 - bit
            step(signals["d"], rise + settle[cycle], VDD * bit)

    # every signal is piecewise linear, so sampling at the union of breakpoints is exact
    time = np.unique([at for points in signals.values() for at, _ in points] + [end])
    time = time[time <= end]
    columns = {"time": time}
    for name, points in signals.items():
        at, level = zip(*points)
        columns[name] = np.interp(time, at, level)
    return columns


def write(path, columns, header=None):
    names = header or ["time", "clk", "v(rst)", "rsts", "xcol.phi2", "chop1", "chop2", "d", "decide"]
    rows = np.column_stack([columns[name] for name in timing.NAMES])
    text = " ".join(f"{name:<15}" for name in names) + "\n"
    text += "".join(" ".join(f"{value:.8e}" for value in row) + "\n" for row in rows)
    path.write_text(text)
    return path


def measure(tmp_path, columns, **options):
    return timing.figures(write(tmp_path / "function_timing.txt", columns), VDD, **options)


# KNOWN ANSWER
def test_known_margins(tmp_path):
    result = measure(tmp_path, waveforms(6))
    assert result["decision_to_swap_ns"] == pytest.approx(1.25, abs=0.002)
    assert result["swap_to_phi2_ns"] == pytest.approx(7.92 - 2.90, abs=0.002)
    assert result["d_to_fall_ns"] == pytest.approx(7.5 - 1.52, abs=0.002)
    assert result["release_to_phi2_ns"] == pytest.approx(0.17, abs=0.002)
    assert result["timing_cycles"] == 7


def test_committed_case_reads_the_same():
    result = timing.figures(CASES / "timing_clean.txt", VDD)
    assert result["decision_to_swap_ns"] == pytest.approx(1.25, abs=0.002)
    assert result["swap_to_phi2_ns"] == pytest.approx(5.02, abs=0.002)
    assert result["d_to_fall_ns"] == pytest.approx(5.98, abs=0.002)
    assert result["timing_cycles"] == 7


def test_columns_are_found_by_name(tmp_path):
    columns = waveforms(4)
    names = ["time", "decide", "d", "chop2", "chop1", "phi2", "rsts", "rst", "clk"]
    rows = np.column_stack([columns[name] for name in names])
    text = " ".join(names) + "\n" + "".join(" ".join(f"{v:.8e}" for v in row) + "\n" for row in rows)
    (tmp_path / "function_timing.txt").write_text(text)
    result = timing.figures(tmp_path / "function_timing.txt", VDD)
    assert result["decision_to_swap_ns"] == pytest.approx(1.25, abs=0.002)


# LEAST OVER CYCLES
@pytest.mark.parametrize("reverse", [False, True])
def test_least_margin_is_taken_in_either_order(tmp_path, reverse):
    decision = [1.30e-9, 1.30e-9, 1.90e-9, 1.30e-9, 1.45e-9]
    swap = [2.55e-9, 3.10e-9, 2.55e-9, 2.55e-9, 2.55e-9]
    settle = [1.52e-9, 2.60e-9, 1.52e-9, 1.52e-9, 2.10e-9]
    if reverse:
        decision, swap, settle = decision[::-1], swap[::-1], settle[::-1]
    result = measure(tmp_path, waveforms(5, decision, swap, settle))
    assert result["decision_to_swap_ns"] == pytest.approx(0.65, abs=0.002)
    assert result["swap_to_phi2_ns"] == pytest.approx(7.92 - 3.45, abs=0.002)
    assert result["d_to_fall_ns"] == pytest.approx(7.5 - 2.60, abs=0.002)


# FAULTS THAT MUST SHOW
def test_swap_before_the_decision_is_negative(tmp_path):
    swap = [SWAP] * 5
    swap[2] = 1.0e-9
    result = measure(tmp_path, waveforms(5, swap=swap))
    assert result["decision_to_swap_ns"] == pytest.approx(-0.30, abs=0.002)


def test_swap_after_phi2_is_negative(tmp_path):
    swap = [SWAP] * 5
    swap[3] = 7.8e-9
    result = measure(tmp_path, waveforms(5, swap=swap))
    assert result["swap_to_phi2_ns"] == pytest.approx(7.92 - 8.15, abs=0.002)


def test_late_d_is_negative(tmp_path):
    settle = [SETTLE] * 5
    settle[1] = 8.0e-9
    result = measure(tmp_path, waveforms(5, settle=settle))
    assert result["d_to_fall_ns"] == pytest.approx(-0.5, abs=0.002)


def test_exchanged_chop_phases_fail(tmp_path):
    columns = waveforms(5)
    columns["chop1"], columns["chop2"] = columns["chop2"], columns["chop1"]
    with pytest.raises(ValueError, match="chop1"):
        measure(tmp_path, columns)


@pytest.mark.parametrize("name", ["decide", "phi2", "clk"])
def test_inverted_signal_changes_the_answer_or_fails(tmp_path, name):
    columns = waveforms(5)
    nominal = timing.figures(write(tmp_path / "nominal.txt", columns), VDD)
    columns[name] = VDD - columns[name]
    try:
        result = measure(tmp_path, columns)
    except ValueError:
        return
    assert any(abs(result[key] - nominal[key]) > 0.1 for key in ("decision_to_swap_ns", "swap_to_phi2_ns"))


# RELEASE CYCLE
@pytest.mark.parametrize("release", [HIGH - 0.5e-9, PHI2 + 0.2e-9])
def test_release_outside_the_gap_fails(tmp_path, release):
    with pytest.raises(ValueError, match="outside the gap"):
        measure(tmp_path, waveforms(5, release=release))


def test_late_release_shortens_the_margin(tmp_path):
    result = measure(tmp_path, waveforms(5, release=PHI2 - 0.05e-9))
    assert result["release_to_phi2_ns"] == pytest.approx(0.05, abs=0.002)


@pytest.mark.parametrize("signal, what", [("chop", "chop1 does not hold"), ("d", "d is not held at 0")])
def test_release_cycle_that_moves_fails(tmp_path, signal, what):
    with pytest.raises(ValueError, match=what):
        measure(tmp_path, waveforms(5, skip={(0, signal)}))


def test_rsts_never_released_fails(tmp_path):
    with pytest.raises(ValueError, match="rsts"):
        measure(tmp_path, waveforms(5, skip={(0, "rsts")}))


def test_missing_swap_fails(tmp_path):
    columns = waveforms(5, skip={(3, "chop")})
    with pytest.raises(ValueError, match="cycle 3 .* no chop"):
        measure(tmp_path, columns)


# MISSING EDGES
@pytest.mark.parametrize("signal, what", [("decide", "decision"), ("phi2", "phi2 rise")])
def test_missing_edge_names_the_cycle(tmp_path, signal, what):
    columns = waveforms(6, skip={(4, signal)})
    with pytest.raises(ValueError, match=rf"cycle 4 \(clk rise at 80\.000 ns\) has no .*{what}"):
        measure(tmp_path, columns)


def test_d_that_never_changes_fails(tmp_path):
    columns = waveforms(5, skip={(number, "d") for number in range(1, 6)})
    with pytest.raises(ValueError, match="d never changes"):
        measure(tmp_path, columns)


def test_rst_never_released_fails(tmp_path):
    columns = waveforms(5)
    columns["rst"] = np.full_like(columns["rst"], VDD)
    with pytest.raises(ValueError, match="rst"):
        measure(tmp_path, columns)


# FILES
def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        timing.figures(tmp_path / "function_timing.txt", VDD)


@pytest.mark.parametrize("case", ["timing_truncated.txt", "timing_garbled.txt", "timing_no_header.txt"])
def test_broken_case_fails(case):
    with pytest.raises(ValueError):
        timing.figures(CASES / case, VDD)


def test_too_few_cycles_fail(tmp_path):
    with pytest.raises(ValueError, match="3 whole clock cycles"):
        measure(tmp_path, waveforms(2), least_cycles=5)


def test_wrong_column_name_fails(tmp_path):
    header = ["time", "clk", "rst", "rsts", "phi1", "chop1", "chop2", "d", "decide"]
    with pytest.raises(ValueError, match="phi2"):
        timing.figures(write(tmp_path / "function_timing.txt", waveforms(3), header), VDD)


# POST SCRIPT
def write_function_run(folder, cycles):
    bits = [cycle % 2 for cycle in range(128)]
    time = np.arange(0, 20e-9 + 130 * PERIOD, 50e-12)
    clk = np.where(np.mod(time - FIRST_RISE, PERIOD) < HIGH, VDD, 0.0)
    cycle = np.clip(np.floor((time - 20e-9 - 1e-9) / PERIOD).astype(int), 0, 127)
    d = VDD * np.array(bits)[cycle]
    rows = np.column_stack([time, d, time, clk, time, np.zeros_like(time)])
    np.savetxt(folder / "function_bits.txt", rows, fmt="%.9e")
    word = parabolic.decimate(bits, 128)
    text = "".join(str(bit) for bit in bits)
    (folder / "decimator_word.txt").write_text(f"word {word}\nbits {text}\n")
    write(folder / "function_timing.txt", waveforms(cycles - 1))


def run_post(folder):
    result = subprocess.run(
        [sys.executable, str(ROOT / "python" / "function_post.py")],
        cwd=ROOT,
        env={"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD), "PATH": "/usr/bin:/bin"},
        capture_output=True,
        text=True,
    )
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result.returncode, {name: float(value) for name, value in figures.items()}, result.stderr


def test_function_post_prints_the_margins_beside_the_conversion(tmp_path):
    write_function_run(tmp_path, 128)
    code, figures, _ = run_post(tmp_path)
    assert code == 0
    assert figures["bits_differ"] == 0
    assert figures["error_pct"] < 0.5
    assert figures["decision_to_swap_ns"] == pytest.approx(1.25, abs=0.002)
    assert figures["swap_to_phi2_ns"] == pytest.approx(5.02, abs=0.002)
    assert figures["d_to_fall_ns"] == pytest.approx(5.98, abs=0.002)
    assert figures["timing_cycles"] == 128


def test_function_post_fails_on_a_short_timing_file(tmp_path):
    write_function_run(tmp_path, 60)
    code, figures, error = run_post(tmp_path)
    assert code != 0
    assert not figures
    assert "whole clock cycles" in error


def test_function_post_fails_without_a_timing_file(tmp_path):
    write_function_run(tmp_path, 128)
    (tmp_path / "function_timing.txt").unlink()
    code, figures, _ = run_post(tmp_path)
    assert code != 0
    assert not figures
