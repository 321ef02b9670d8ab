"""Figures printed by a bench deck, read back from its run log."""

import math
import os
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RuntimeError("SIGNOFF_DIR is not set")
    return Path(folder)


def read_figures(path):
    text = Path(path).read_text()
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return figures


def require(figures, names):
    values = []
    for name in names:
        if name not in figures:
            raise ValueError(f"figure {name} missing from the run log")
        value = figures[name]
        if not math.isfinite(value):
            raise ValueError(f"figure {name} is not finite: {value}")
        values.append(value)
    return values


def worst(figures, names, pick):
    """Worse of several printed figures, min or max by pick."""
    values = require(figures, names)
    return pick(values)


def main_worst(groups):
    """Print each group's worst figure from $SIGNOFF_DIR/run.log, exit 1 on any missing one."""
    try:
        figures = read_figures(run_dir() / "run.log")
        for name, (sources, pick) in groups.items():
            print(f"{name} = {worst(figures, sources, pick):.6g}")
    except (OSError, RuntimeError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0
