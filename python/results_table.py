import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

BEGIN = "<!-- BEGIN RESULTS TABLE -->"
END = "<!-- END RESULTS TABLE -->"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
SCHEMATIC_NOTE = re.compile(r"^(.*): simulated from the SPICE netlist, with no layout extracted$")

# Command benches simulate no netlist of the column, so their source is named here.
COMMAND_SOURCES = {"decimator": "Icarus", "flow": "OpenROAD flow", "snr": "model", "agreement": "model", "fpn": "model"}


class TableError(Exception):
    pass


# SPECIFICATION
def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None


def specification(config, root):
    """Rows of the included files first, then the configuration's own, with the benches and cells of them all."""
    settings = read_toml(config)
    included = settings.get("include", [])
    rows, benches, cells = [], {}, []
    for path in [included] if isinstance(included, str) else included:
        more_rows, more_benches, more_cells = specification(root / path, root)
        rows += more_rows
        benches |= more_benches
        cells += more_cells
    rows += settings.get("spec", [])
    for bench in settings.get("bench", []):
        benches[bench["name"]] = bench
    cells += settings.get("library", {}).get("cells", [])
    return rows, benches, cells


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"from {low:g} to {high:g}{unit}"
    elif low is not None:
        text = f"at least {low:g}{unit}"
    elif high is not None:
        text = f"at most {high:g}{unit}"
    else:
        text = "none"
    return text + ", stretch" * bool(row.get("stretch"))


def margin(row, value):
    bars = [sign * (value - bar) for sign, bar in ((1, row.get("min")), (-1, row.get("max"))) if bar is not None]
    return min(bars, default=0.0)


# RUN
def read_values(path, names):
    """Every value of the run by row, as (value, where, netlist) in the file's order."""
    values = {}
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != COLUMNS:
        raise TableError(f"{path}: the header is not {','.join(COLUMNS)}")
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(COLUMNS):
            raise TableError(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS)}")
        name, where, text, _, netlist = fields
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{path}:{number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{path}:{number}: {text!r} is not finite")
        if name not in names:
            raise TableError(f"{path}:{number}: {name!r} is no row of the specification")
        if netlist not in ("schematic", "configured", "layout") or not where:
            raise TableError(f"{path}:{number}: unreadable line {','.join(fields)!r}")
        values.setdefault(name, []).append((value, where, netlist))
    return values


def read_report(path):
    try:
        report = json.loads(Path(path).read_text())
        spec = report["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        notes = list(spec["notes"])
        verdict = report["verdict"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise TableError(f"{path}: no spec check with items, notes and a verdict ({error!r})") from None
    return verdict, items, notes


def schematic_cells(notes):
    """Cells named in the notes as simulated from their schematic, and whether a list was cut short."""
    named, cut = set(), False
    for note in notes:
        match = SCHEMATIC_NOTE.match(note)
        if not match:
            continue
        words = match[1]
        if re.search(r" and \d+ more$", words):
            cut = True
            words = re.sub(r" and \d+ more$", "", words)
        named |= {word.strip() for word in words.split(",")}
    return named, cut


# TABLE
def source(row, bench, values, schematic):
    if "command" in bench:
        if bench["name"] not in COMMAND_SOURCES:
            raise TableError(f"row {row['name']}: command bench {bench['name']} simulates no known source")
        return COMMAND_SOURCES[bench["name"]]
    netlists = {netlist for _, _, netlist in values}
    if len(netlists) != 1:
        raise TableError(f"row {row['name']} mixes netlists {sorted(netlists)}")
    cell = row.get("cell")
    if cell:
        return "schematic" if schematic(cell) else "extracted"
    return "schematic" if netlists == {"schematic"} else "extracted"


def lines(rows, benches, values, items, notes):
    named, cut = schematic_cells(notes)

    def schematic(cell):
        if cell in named:
            return True
        if cut:
            raise TableError(f"the report's notes do not say whether {cell} was simulated from its schematic")
        return False

    table = ["| row | limit | worst figure | where | from | status |", "|---|---|---|---|---|---|"]
    for row in rows:
        name = row["name"]
        bench_name = row.get("figure", "").rpartition(".")[0]
        bench = benches.get(bench_name)
        found = values.get(name, [])
        item = items.get(name)
        if not row.get("stretch") and item is None:
            raise TableError(f"the report gives no verdict for row {name}")

        if found:
            value, where, _ = min(found, key=lambda entry: margin(row, entry[0]))
            if bench is None:
                raise TableError(f"row {name} has figures, and there is no bench {bench_name!r}")
            met = margin(row, value) >= 0
            if item is not None and (item["status"] == "pass") != met:
                raise TableError(f"row {name}: the report says {item['status']} and the worst figure {value:g} says otherwise")
            unit = f" {row['unit']}" if row.get("unit") else ""
            cells = [f"{value:.4g}{unit}", where, source(row, bench, found, schematic), "met" if met else "missed"]
        elif bench is None and (row.get("stretch") or "pending" in item):
            cells = ["", "", "", "not built"]
        elif item is not None and "pending" in item:
            cells = ["", "", "", "pending"]
        else:
            why = item["text"] if item else "no figure"
            raise TableError(f"row {name} has no figure and is not on signoff/pending: {why}")
        table.append("| " + " | ".join([name, limit_text(row), *cells]) + " |")
    return table


def caption(run, verdict, notes, cells):
    text = f"Generated by python/results_table.py from the sign-off run in {run} (SIGNOFF {verdict})"
    if "core" not in cells:
        return text + "."
    named, cut = schematic_cells(notes)
    if "core" in named:
        return text + ", with the core simulated as schematic."
    if cut:
        raise TableError("the report's notes do not say whether the core was simulated from its schematic")
    return text + ", with the core simulated extracted."


def generate(run, config, root):
    rows, benches, cells = specification(config, root)
    names = [row["name"] for row in rows]
    values = read_values(run / "spec" / "values.csv", names)
    verdict, items, notes = read_report(run / "report.json")
    return [caption(run, verdict, notes, cells), ""] + lines(rows, benches, values, items, notes)


def replace_table(text, table):
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise TableError(f"the README needs one {BEGIN} and, after it, one {END}")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    return head + BEGIN + "\n" + "\n".join(table) + "\n" + END + tail


def main(argv=None):
    parser = argparse.ArgumentParser(description="Rewrite the README's results table from a sign-off run.")
    parser.add_argument("run", nargs="?", default="build/signoff/dercol", type=Path)
    parser.add_argument("--config", default="signoff/dercol.toml", type=Path)
    parser.add_argument("--readme", default="README.md", type=Path)
    parser.add_argument("--root", default=".", type=Path)
    args = parser.parse_args(argv)
    try:
        table = generate(args.run, args.config, args.root)
        args.readme.write_text(replace_table(args.readme.read_text(), table))
    except (OSError, KeyError, TableError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{args.readme}: {len(table) - 4} rows from {args.run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
