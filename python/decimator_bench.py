import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model  # noqa: E402
import parabolic  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RTL = ["rtl/coefficient_generator.sv", "rtl/column_accumulator.sv", "rtl/decimator.sv"]
BENCH = "benches/decimator_tb.sv"
ROWS = {1000: 4, 128: 4, 64: 4}
COLUMNS = 8

# A typical column. It only shapes the bitstreams, because every word is checked against the bits that were driven.
COLUMN = model.Parameters(a=0.998, bi=0.5, bd=0.5, oc=0.002, o=0.0002, k=0.013, r=0.14, voc=0.0, sigma=30e-6,
                          tau=0.7, slew=0.3, window=7.5, v0=0.0, v0_slope=0.0, cm_gain=0.0,
                          cm_pole=0.0)
SEED = 11
SPAN = 0.19  # largest input magnitude (V), just inside half of parabolic.FULL_SCALE


class BenchError(Exception):
    pass


def kit_cells(folder):
    """The kit's clock gate and its primitives, in files that Icarus can read.

    The kit's cell file as a whole stops Icarus on specify paths it does not support,
    so the one cell is cut out of it here.
    """
    verilog = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    text = (verilog / "sg13g2_stdcell.v").read_text()
    match = re.search(r"^module sg13g2_lgcp_1 .*?^endmodule", text, re.S | re.M)
    if not match:
        raise BenchError(f"no sg13g2_lgcp_1 in {verilog}/sg13g2_stdcell.v")
    cell = folder / "sg13g2_lgcp_1.v"
    cell.write_text(f"`timescale 1ns/10ps\n`celldefine\n{match[0]}\n`endcelldefine\n")
    return [cell, verilog / "sg13g2_udp.v"]


def run(command, log, cwd):
    try:
        done = subprocess.run(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None
    log.write_text(done.stdout)
    if done.returncode:
        raise BenchError(f"{command[0]} failed with exit code {done.returncode}, see {log}")


def check_icarus():
    """Fail on Icarus 12 and older, which leave the delayed signals of the kit's clock gate undriven.

    Its gated clock then never runs, and every word reads zero.
    """
    try:
        done = subprocess.run(["iverilog", "-V"], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise BenchError("iverilog is not installed") from None
    match = re.search(r"Icarus Verilog version (\d+)", done.stdout)
    if not match or int(match[1]) < 13:
        raise BenchError("Icarus Verilog 13 or later is needed for the kit's clock gate")


def compile_image(folder, top, osr, sources):
    """An Icarus image of the RTL under one top at one OSR, with the kit's clock gate."""
    check_icarus()
    image = Path(folder) / f"{top}_{osr}.vvp"
    sources = [str(ROOT / name) for name in [*sources, *RTL]] + [str(path) for path in kit_cells(Path(folder))]
    run(["iverilog", "-g2012", "-s", top, f"-P{top}.OSR={osr}", "-o", str(image), *sources],
        Path(folder) / f"iverilog_{top}_{osr}.log", folder)
    return image


def model_inputs(rows):
    """The DC inputs (V) of the rows after the first, eight to a row.

    The rows share one grid over the full scale, so each row spans it from near one end to near
    the other, and each row's inputs are rotated across the columns.
    """
    later = rows - 1
    grid = np.linspace(-SPAN, SPAN, COLUMNS * later)
    return [np.roll(grid[row::later], 3 * row) for row in range(later)]


def model_bits(folder, osr, rows):
    """Write the model's bitstreams for the rows after the first. Returns the path of the bits file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # model.convert reuses an image it finds, so the model is compiled in a fresh folder to avoid a stale one.
    scratch = folder / f"model_{osr}"
    shutil.rmtree(scratch, ignore_errors=True)
    inputs = [float(value) for row in model_inputs(rows) for value in row]
    try:
        conversions = model.convert(scratch, COLUMN, inputs, osr, seed=SEED) if inputs else []
    except model.ModelError as error:
        raise BenchError(f"column model: {error}") from None

    path = folder / f"decimator_bits_{osr}.txt"
    path.write_text("".join("".join(str(int(bit)) for bit in conversion.bits) + "\n" for conversion in conversions))
    return path


def read_bits(path, osr, rows):
    """The bitstreams of a bits file as 0/1 strings, a list of eight for each row after the first.

    A missing file raises OSError, and a line of the wrong length, a character other than 0 or 1,
    or the wrong number of lines raises ValueError.
    """
    lines = Path(path).read_text(errors="replace").split("\n")
    if lines[-1] == "":
        lines.pop()
    if len(lines) != COLUMNS * (rows - 1):
        raise ValueError(f"{path}: {len(lines)} lines, not {COLUMNS * (rows - 1)}")
    for number, line in enumerate(lines, 1):
        if len(line) != osr or not re.fullmatch(r"[01]+", line):
            raise ValueError(f"{path}:{number}: not a bitstream of {osr} bits")
    return [lines[start:start + COLUMNS] for start in range(0, len(lines), COLUMNS)]


def simulate(folder, osr, rows, bits=None):
    """Compile and run the testbench at one OSR, with the bits file for the rows after the first.

    Returns the path of the word file.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = compile_image(folder, "decimator_tb", osr, [BENCH])
    words = folder / f"decimator_words_{osr}.txt"
    words.unlink(missing_ok=True)
    command = ["vvp", "-n", str(image), f"+out={words}", f"+rows={rows}"]
    if bits is not None:
        command.append(f"+bits={Path(bits).resolve()}")
    run(command, folder / f"vvp_{osr}.log", folder)
    return words


def count(path, osr, rows, bits=None):
    """(mismatches, unknown outputs) of a word file against the reference filter.

    A mismatch is a column's word that differs from the reference, or a row whose dump
    is not high in exactly its last enabled clock. A file that is missing, garbled or
    short of rows raises an error, and so do driven bits that differ from the bits file.
    """
    expected = read_bits(bits, osr, rows) if bits is not None else None
    lines = iter(Path(path).read_text(errors="replace").split("\n"))

    def take(pattern):
        line = next(lines, "").strip()
        match = re.fullmatch(pattern, line)
        if not match:
            raise ValueError(f"{path}: expected {pattern!r}, found {line[:60]!r}")
        return match.groups()

    if int(take(r"osr (\d+) gap \d+")[0]) != osr:
        raise ValueError(f"{path} is not a run at OSR {osr}")
    mismatches = 0
    for row in range(rows):
        if int(take(r"row (\d+)")[0]) != row:
            raise ValueError(f"{path}: rows out of order at row {row}")
        for column in range(COLUMNS):
            number, driven = take(r"bits (\d+) ([01]+)")
            word_number, word = take(r"word (\d+) (\d+)")
            if int(number) != column or int(word_number) != column:
                raise ValueError(f"{path}: columns out of order in row {row}")
            if expected and row > 0 and driven != expected[row - 1][column]:
                raise ValueError(f"{path}: row {row} column {column} was not driven from the bits file")
            mismatches += int(word) != parabolic.decimate(driven, osr)
        dump_clocks = [int(value) for value in take(r"dump((?: \d+)*)")[0].split()]
        mismatches += dump_clocks != [osr - 1]
    unknown = int(take(r"unknown (\d+)")[0])
    if int(take(r"end (\d+)")[0]) != rows:
        raise ValueError(f"{path} ends after the wrong number of rows")
    return mismatches, unknown


def main(argv=None):
    parser = argparse.ArgumentParser(description="Decimator RTL against the parabolic reference filter, in Icarus.")
    parser.add_argument("--words", help="count an existing word file instead of simulating")
    parser.add_argument("--osr", type=int, help="OSR of the word file given with --words")
    parser.add_argument("--rows", type=int, default=4, help="rows in the word file given with --words")
    options = parser.parse_args(argv)

    # A scratch folder outside signoff is kept only when the bench fails.
    scratch = None
    try:
        if options.words:
            if not options.osr:
                raise BenchError("--words needs --osr")
            mismatches, unknown = count(options.words, options.osr, options.rows)
        else:
            folder = os.environ.get("SIGNOFF_DIR") or (scratch := tempfile.mkdtemp(prefix="decimator_"))
            mismatches = unknown = 0
            for osr, rows in ROWS.items():
                bits = model_bits(Path(folder) / "decimator", osr, rows)
                found = count(simulate(Path(folder) / "decimator", osr, rows, bits), osr, rows, bits)
                mismatches += found[0]
                unknown += found[1]
    except (BenchError, ValueError, OSError) as error:
        print(f"decimator bench failed: {error}", file=sys.stderr)
        return 1
    if scratch:
        shutil.rmtree(scratch, ignore_errors=True)

    print(f"mismatches = {mismatches}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
