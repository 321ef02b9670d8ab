"""The model's parameters from block decks at the corner, temperature and seed that signoff gives."""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import noise_post  # noqa: E402
import parabolic  # noqa: E402
from model import ModelError, Parameters  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC_CELLS = ["bias", "clkgen", "comparator"]
OSDI = ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]

# column_run.sp timing
TPER_NS = 15.0
TRISE0_NS = 185.0
FIT_INPUTS = (-0.08, 0.12)
FIT_CYCLES = 20
RESET_CYCLES = 3
FIRST_STEP = 3
CM_POLES = np.arange(0.40, 0.951, 0.01)

# hold_run.sp
HOLD_STATE = 0.25
HOLD_CYCLES = 3
HOLD_FIRST = 1


class SimulationError(ModelError):
    pass


def environment():
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("dir", "header", "netlist", "temp")}
    except KeyError as missing:
        raise ModelError(f"{missing.args[0]} is not set; the model's commands run under signoff") from None


def kit():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def deck(source, setting, params, includes=()):
    """A project deck with signoff's models and drawn core, the schematic cells, the kit's cells and any includes."""
    lines = (ROOT / source).read_text().splitlines()
    body = [re.sub(r"^\.include\s+(\S+)", lambda match: f".include {ROOT / match[1]}", line, flags=re.I)
            for line in lines[1:]]
    head = [lines[0], f".include {setting['header']}", f".include {setting['netlist']}",
            f".include {kit() / 'libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice'}"]
    head += [f".include {ROOT / 'spice' / cell}.spice" for cell in SCHEMATIC_CELLS]
    head += [f".include {path}" for path in includes]
    end = body.index(".end") if ".end" in body else len(body)
    # Later .param lines win, so the run's own values go last.
    return "\n".join(head + body[:end] + [f".param {name}={value}" for name, value in params.items()] + [".end", ""])


def simulate(folder, source, setting, params=None, includes=()):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck(source, setting, params or {}, includes))
    osdi = kit() / "libs.tech/ngspice/osdi"
    # Decks include each other by paths from the project's root.
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                       + "".join(f"osdi {osdi / name}.osdi\n" for name in OSDI)
                                       + f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / "run.log").write_text(done.stdout)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    (folder / "cpu.txt").write_text(f"cpu_s = {cpu:.1f}\n")
    errors = [line for line in done.stdout.splitlines()
              if re.match(r"\s*(error|fatal)(\s*:|\s+on\s+line|\s*-)", line, re.I)]
    if done.returncode or errors:
        raise SimulationError(f"{source} failed in {folder}: {(errors or ['exit ' + str(done.returncode)])[0]}")
    return done.stdout


def printed(log, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)
    if not match:
        raise SimulationError(f"the run printed no {name}")
    return float(match[1])


# COLUMN RUN
def cycles(path, first_rise_ns):
    """Island-frame state before each decision, the bit taken on it, and the chop sign of its phi2."""
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 5:
        raise ModelError(f"{path}: expected time, clk, state, chop1 and d")
    time, clk, state, chop, bit = data.T
    time = time * 1e9
    rising = np.flatnonzero((clk[:-1] < 0.6) & (clk[1:] >= 0.6)) + 1
    rises = time[rising][time[rising] > first_rise_ns - 1.0]

    def at(values, instants):
        return np.interp(instants, time, values)

    straight = np.where(at(chop, rises - 0.05) > 0.6, 1, -1)
    states = straight * at(state, rises - 0.05)
    bits = np.where(at(bit, rises + 6.0) > 0.6, 1, -1)
    phases = np.where(at(chop, rises + 10.0) > 0.6, 1, -1)
    return rises, states, bits, phases * phases[0]


def row(vin, n, state, bits, phases, pole):
    """Terms of step n: offset, input, bit, the two bits before it (-1 in rst), state, chop and common mode."""
    return [1.0, vin, bits[n], bits[n - 1] if n > 0 else -1, bits[n - 2] if n > 1 else -1,
            state, phases[n], vin * pole ** n]


def design(conversions, pole):
    """Rows of the per-cycle fit from FIRST_STEP on, and the steps that they explain."""
    rows, steps = [], []
    for vin, states, bits, phases in conversions:
        for n in range(FIRST_STEP, len(states) - 1):
            rows.append(row(vin, n, states[n], bits, phases, pole))
            steps.append(states[n + 1] - states[n])
    return np.array(rows), np.array(steps)


def effective_start(vin, states, bits, phases, pole, coefficients):
    """The start from which FIRST_STEP fitted steps, with the conversion's bits, land on states[FIRST_STEP].

    The steps are affine in the state, so two trial starts give it.
    """
    def land(start):
        state = start
        for n in range(FIRST_STEP):
            state += np.dot(row(vin, n, state, bits, phases, pole), coefficients)
        return state

    low, high = land(0.0), land(1.0)
    return (states[FIRST_STEP] - low) / (high - low)


def fit(conversions):
    """Least squares on v[n+1] - v[n] over two or more conversions, mapped onto the model's parameters.

    Each conversion is (vin, states, bits, phases), with states[0] the state before the first decision. The pole of
    the islands' common-mode settling is the one that leaves the least residue.
    """
    if len({vin for vin, *_ in conversions}) < 2:
        raise ModelError(f"{len(conversions)} conversions at one input are too few for the fit")
    rows, _ = design(conversions, 0.0)
    if len(rows) < 24:
        raise ModelError(f"{len(rows)} usable cycles are too few for the fit")
    best = None
    for pole in CM_POLES:
        rows, steps = design(conversions, pole)
        coefficients, *_ = np.linalg.lstsq(rows, steps, rcond=None)
        residue = steps - rows @ coefficients
        if best is None or np.std(residue) < best[0]:
            best = (np.std(residue), pole, coefficients)
    rms, pole, coefficients = best
    c0, c_input, c_bit, c_bus1, c_bus2, c_state, c_phase, c_cm = coefficients

    # START STATE
    # The first steps after rst carry a disturbance that the per-cycle terms do not hold (up to 0.5 mV a step at
    # tt), so the start state is the one from which the fitted steps land on the state after FIRST_STEP cycles.
    starts = [(vin, effective_start(vin, states, bits, phases, pole, coefficients))
              for vin, states, bits, phases in conversions]

    # c_input = bi (1 - k/(1 - r)), c_bit = -bd vref, c_bus1 = bi k vref, c_bus2 = bi k r vref
    # The bus terms are small beside the fit's residue at some corners, and a relaxation outside 0 to 0.9 would
    # make the model's bus node run away, so such a fit keeps the bus out of the model.
    vref = parabolic.VREF
    relax = c_bus2 / c_bus1 if c_bus1 > 0 else 0.0
    if c_bus1 <= 0 or not 0 <= relax <= 0.9:
        c_bus1, relax = 0.0, 0.0
    weight = c_input + c_bus1 / (vref * (1 - relax))
    start_slope, start = np.polyfit(*zip(*starts), 1)
    return {
        "a": 1 + c_state,
        "bi": weight,
        "bd": -c_bit / vref,
        "k": c_bus1 / (weight * vref),
        "r": relax,
        "o": c0,
        "oc": c_phase,
        "v0": start,
        "v0_slope": start_slope,
        "cm_gain": c_cm,
        "cm_pole": pole,
        "fit_rms_v": float(rms),
        "fit_cycles": len(rows),
    }


def column_terms(folder, setting):
    """Two conversions in one run, the second after a reset of RESET_CYCLES cycles in which the input steps.

    rst is raised and released while clk is low, as in every bench. A reset of one cycle left the second conversion
    starting 32 mV away from where a conversion after a long reset starts, and three cycles bring it within 0.1 mV.
    """
    first, second = FIT_INPUTS
    second_rise = TRISE0_NS + (FIT_CYCLES + RESET_CYCLES) * TPER_NS
    reset = second_rise - 5 - RESET_CYCLES * TPER_NS
    simulate(folder, "model/column_run.sp", setting,
             {"vin": first, "vin_late": second, "cycles": 2 * FIT_CYCLES + RESET_CYCLES,
              "t_late": f"{reset}n", "t_rst2": f"{reset}n", "t_rel2": f"{second_rise - 5}n"})
    rises, states, bits, phases = cycles(Path(folder) / "column_run.txt", TRISE0_NS)
    split = int(np.searchsorted(rises, second_rise - 1.0))
    if split < FIT_CYCLES + RESET_CYCLES - 1 or len(rises) - split < FIT_CYCLES:
        raise ModelError(f"the column run gave {len(rises)} cycles, split at {split}")
    end = split - RESET_CYCLES
    return fit([(first, states[:end], bits[:end], phases[:end]),
                (second, states[split:], bits[split:], phases[split:] * phases[split])])


# HOLD RUN
def hold_states(path):
    """Differential state on the Ci output plates just before each clk rise."""
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 3:
        raise ModelError(f"{path}: expected time, clk and state")
    time, clk, held = data.T
    rising = np.flatnonzero((clk[:-1] < 0.6) & (clk[1:] >= 0.6)) + 1
    return np.interp(time[rising] - 0.05e-9, time, held)


def hold_leakage(plus, minus, first=HOLD_FIRST):
    """a from holds preset to either sign: the geometric mean of the per-cycle ratios over whole chop periods.

    The difference of the two holds carries no offset, chopped or not, so only the leakage moves it. The cycles
    before first are left out, because the chop flip-flop may not swap in the first cycle after the preset.
    """
    count = min(len(plus), len(minus))
    steps = (count - 1 - first) // 2 * 2
    if steps < 2:
        raise ModelError(f"the hold runs gave {len(plus)} and {len(minus)} cycle ends, too few for a chop period")
    difference = np.asarray(plus[:count], float) - np.asarray(minus[:count], float)
    start, end = difference[first], difference[first + steps]
    if not (start > 0 and end > 0):
        raise ModelError(f"the held state went from {start:.4g} V to {end:.4g} V, not a decay of a positive state")
    return float((end / start) ** (1 / steps))


def hold_terms(folder, setting):
    ends = []
    for sign, name in ((1, "plus"), (-1, "minus")):
        simulate(Path(folder) / name, "model/hold_run.sp", setting,
                 {"state": sign * HOLD_STATE, "cycles": HOLD_CYCLES})
        ends.append(hold_states(Path(folder) / name / "hold_run.txt"))
    return hold_leakage(*ends)


# CAPACITORS
def capacitances(log):
    """fF from each drive (vsbp vsbn vfbp vfbn) to each island net (vstp vstn vvgp vvgn)."""
    found = {(source, port): float(value)
             for source, port, value in re.findall(r"^(v[sf]b[pn]) (v\w+) = (\S+)", log, re.M)}
    if len(found) != 16:
        raise ModelError(f"the capacitor deck printed {len(found)} of 16 values")
    return found


def weights(charge):
    """Input and DAC weights in the island frame, with the phi2 island of each side (vg and st)."""
    def island(source, side):
        return charge[(source, f"vst{side}")] + charge[(source, f"vvg{side}")]

    integrating = (island("vfbp", "p") - island("vfbp", "n") + island("vfbn", "n") - island("vfbn", "p")) / 2
    sampling = charge[("vsbp", "vstp")] - charge[("vsbp", "vstn")]
    dac = (charge[("vsbp", "vstp")] - charge[("vsbn", "vstp")] + charge[("vsbn", "vstn")] - charge[("vsbp", "vstn")]) / 2
    return sampling / integrating, dac / integrating, charge[("vsbp", "vstp")] * 1e-15


def capacitor_weights(folder, setting):
    return weights(capacitances(simulate(folder, "model/capacitors.sp", setting)))


# SETTLING
def settling_terms(folder, setting):
    log = simulate(folder, "benches/settle.sp", setting)
    window = printed(log, "window_ns")
    error = max(printed(log, "error_rise_pct"), printed(log, "error_fall_pct")) / 100
    waves = np.loadtxt(Path(folder) / "settle_waves.txt")
    time, rise, fall = waves[:, 0] * 1e9, waves[:, 1], waves[:, 3]
    start = (time > 5.5) & (time < 7.5)
    slew = max(np.max(np.abs(np.gradient(trace[start], time[start]))) for trace in (rise, fall))
    tau = window / math.log(1 / error) if 0 < error < 1 else 0.0
    return {"window": window, "tau": tau, "slew": slew}


# COMPARATOR AND NOISE
def comparator_trip(folder, setting):
    return printed(simulate(folder, "benches/comparator_offset.sp", setting), "offset_mv") / 1e3


def white_noise(folder, setting, temp_c):
    """Input-referred white noise a cycle (V rms): kTC, the across-Cs white part and the swap part."""
    simulate(folder, "benches/noise.sp", setting)
    parts = noise_post.estimate(folder, temp_c)
    return math.sqrt((parts["ktc"] + parts["white"] + parts["swap"]) / noise_post.noise_gain(noise_post.OSR))


def parameters(setting, folder=None):
    folder = Path(folder or setting["dir"]) / "model"
    column = column_terms(folder / "column", setting)
    column["a_hold"] = hold_terms(folder / "hold", setting)
    settle = settling_terms(folder / "settle", setting)
    trip = comparator_trip(folder / "comparator", setting)
    noise = white_noise(folder / "noise", setting, float(setting["temp"]))

    # The fit gives settled weights, and the model settles its own steps.
    settled = 1 - math.exp(-settle["window"] / settle["tau"]) if settle["tau"] > 0 else 1.0
    found = Parameters(a=column["a"], bi=column["bi"] / settled, bd=column["bd"] / settled,
                       oc=column["oc"] / settled, o=column["o"] / settled, k=column["k"], r=column["r"],
                       voc=trip, sigma=column["bi"] * noise, tau=settle["tau"], slew=settle["slew"],
                       window=settle["window"], v0=column["v0"], v0_slope=column["v0_slope"],
                       cm_gain=column["cm_gain"], cm_pole=column["cm_pole"])
    found.save(folder / "parameters.json")
    (folder / "fit.txt").write_text("".join(f"{name} = {value}\n" for name, value in column.items()))
    return found, column


def main():
    try:
        found, column = parameters(environment())
    except (ModelError, OSError, ValueError) as error:
        print(f"model parameters failed: {error}", file=sys.stderr)
        return 1
    for name, value in vars(found).items():
        print(f"{name} = {value:.6g}")
    print(f"fit_rms_uv = {1e6 * column['fit_rms_v']:.4g}")
    print(f"a_hold = {column['a_hold']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
