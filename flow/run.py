import argparse
import json
import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_FILES = ["config.mk", "constraint.sdc", "make_tracks.tcl", "fastroute.tcl", "corners.tcl"]
RTL = ["rtl/coefficient_generator.sv", "rtl/column_accumulator.sv", "rtl/decimator.sv"]
STAGE = Path("ihp-sg13g2/decimator/base")
CORNERS = ["slow", "fast"]
CHECKS = ["setup", "hold"]
MAX_CORES = 4


class FlowError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


# FINAL SDC
def clock_period(sdc):
    periods = re.findall(r"^create_clock\b.*?-period\s+(\S+)", sdc, re.M)
    if len(periods) != 1:
        raise FlowError(f"expected one create_clock with a period in the final SDC, found {len(periods)}")
    return number(periods[0], "the clock period")


def derate_pct(sdc):
    """The smaller of the early and late derates, in percent, from the final SDC's set_timing_derate lines."""
    margins = {"-early": [], "-late": []}
    for line in re.findall(r"^set_timing_derate\b(.*)$", sdc, re.M):
        words = line.split()
        sides = [word for word in words if word in margins]
        if len(sides) != 1:
            raise FlowError(f"set_timing_derate{line} names neither -early nor -late")
        factor = number(words[-1], "a derate")
        margins[sides[0]].append(1 - factor if sides[0] == "-early" else factor - 1)
    if not margins["-early"] or not margins["-late"]:
        raise FlowError("the final SDC lacks an early or a late derate")
    return round(100 * min(margins["-early"] + margins["-late"]), 6)


# SLACK AT EACH CORNER
def corner_slacks(report):
    """{(check, corner): worst slack over the path groups} from the report that corners.tcl writes."""
    slacks = {}
    for corner, check, body in re.findall(r"^Corner: (\S+) (\S+)\n(.*?)(?=^Corner: |\Z)", report, re.M | re.S):
        groups = re.findall(r"^(\S+)\s+(\S+)\s*$", body, re.M)
        groups = [(name, value) for name, value in groups if name != "Group" and not name.startswith("-")]
        if not any(name == "clk" for name, _ in groups):
            raise FlowError(f"no slack of clk at the {corner} corner ({check})")
        if (check, corner) in slacks:
            raise FlowError(f"the {corner} corner ({check}) is reported twice")
        slacks[check, corner] = min(number(value, f"a {check} slack at {corner}") for _, value in groups)
    missing = [f"{check} at {corner}" for corner in CORNERS for check in CHECKS if (check, corner) not in slacks]
    if missing:
        raise FlowError(f"the corner report has no {', '.join(missing)}")
    return slacks


# ROUTING METRICS
def route_counts(metrics_text):
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"the routing metrics are not JSON: {error}") from None
    counts = []
    for key in ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"]:
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"the routing metrics have no count under {key}")
        counts.append(value)
    return counts


def number(text, what):
    try:
        return float(text)
    except ValueError:
        raise FlowError(f"{what} reads {text!r}, not a number") from None


def figures(folder):
    """The bench's figures, in order, from a finished run folder."""
    folder = Path(folder)
    sdc = read(folder / "results" / STAGE / "6_final.sdc")
    slacks = corner_slacks(read(folder / "reports" / STAGE / "6_corners.rpt"))
    route, antenna = route_counts(read(folder / "logs" / STAGE / "5_2_route.json"))
    found = {"clock_period_ns": clock_period(sdc), "derate_pct": derate_pct(sdc)}
    for corner in CORNERS:
        for check in CHECKS:
            found[f"{check}_slack_{corner}_ns"] = slacks[check, corner]
    found["route_violations"] = route
    found["antenna_violations"] = antenna
    return found


# FLOW RUN
def prepare(folder):
    if folder.exists():
        shutil.rmtree(folder)
    (folder / "rtl").mkdir(parents=True)
    for name in FLOW_FILES:
        shutil.copy2(ROOT / "flow" / name, folder / name)
    for name in RTL:
        shutil.copy2(ROOT / name, folder / name)


def run_flow(folder, timeout):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts")
    environment = dict(os.environ, TMPDIR="/tmp", NUM_CORES=str(min(MAX_CORES, os.cpu_count() or 1)))
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={folder / 'config.mk'}"]
    log = folder / "flow.log"

    # The flow runs in its own session, so a time-out ends every tool under it.
    with open(log, "w") as output:
        process = subprocess.Popen(command, cwd=folder, env=environment, stdout=output, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            status = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            try:
                process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                os.killpg(process.pid, signal.SIGKILL)
                process.wait()
            raise FlowError(f"the flow took longer than {timeout:g} s, see {log}") from None
    if status:
        raise FlowError(f"make exited with code {status}, see {log}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="The decimator through the stock OpenROAD flow at its slow and fast corners.")
    parser.add_argument("--report", help="read the figures of a finished run folder instead of running the flow")
    parser.add_argument("--timeout", type=float, default=1800, help="seconds the flow may take")
    options = parser.parse_args(argv)

    try:
        if options.report:
            folder = Path(options.report)
        else:
            base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build"
            folder = (base / "flow").resolve()
            prepare(folder)
            run_flow(folder, options.timeout)
        found = figures(folder)
    except (FlowError, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
