"""Runs the real-number column model in Icarus and reads its conversions back."""

import dataclasses
import json
import subprocess
from pathlib import Path

import numpy as np

import parabolic

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model/column.sv"


class ModelError(Exception):
    pass


@dataclasses.dataclass
class Parameters:
    a: float          # leakage a cycle, chop swaps included
    bi: float         # input weight
    bd: float         # DAC weight
    oc: float         # chopped offset at the integrator output (V)
    o: float          # offset left after chopping (V)
    k: float          # pixel-bus charge sharing
    r: float          # pixel-bus relaxation
    voc: float        # comparator trip point (V)
    sigma: float      # white noise a cycle at the integrator output (V rms)
    tau: float        # settling time constant (ns)
    slew: float       # slew rate (V/ns)
    window: float     # integration window (ns)
    v0: float         # start state after rst (V)
    v0_slope: float   # part of it that follows the input
    cm_gain: float    # differential part of the islands' common-mode settling after rst, per volt of input
    cm_pole: float    # that settling's factor a cycle

    def save(self, path):
        Path(path).write_text(json.dumps(dataclasses.asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        values = json.loads(Path(path).read_text())
        missing = [field.name for field in dataclasses.fields(cls) if field.name not in values]
        if missing:
            raise ModelError(f"{path}: no {', '.join(missing)}")
        return cls(**{field.name: float(values[field.name]) for field in dataclasses.fields(cls)})


@dataclasses.dataclass
class Conversion:
    vin: float
    bits: np.ndarray     # 0/1 a cycle
    states: np.ndarray   # integrator output at the end of each cycle (V)


def compile_model(folder, osr):
    image = Path(folder) / f"column_model_{osr}.vvp"
    run(["iverilog", "-g2012", "-Wall", f"-Pcolumn_model.OSR={osr}", "-o", str(image), str(SOURCE)], folder)
    return image


def run(command, folder):
    try:
        done = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise ModelError(f"{command[0]} is not installed") from None
    if done.returncode:
        raise ModelError(f"{' '.join(command[:2])} failed: {done.stdout.strip()[-400:]}")
    return done.stdout


def convert(folder, parameters, inputs, osr, seed=1, bits=None, name="model"):
    """Each input in its own conversion. With bits, the decisions are forced (one input only)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = compile_model(folder, osr)
    inputs_file = folder / f"{name}_inputs.txt"
    inputs_file.write_text("".join(f"{value:.9e}\n" for value in inputs))
    out_file = folder / f"{name}_out.txt"
    out_file.unlink(missing_ok=True)
    arguments = [f"+{field}={value:.12e}" for field, value in dataclasses.asdict(parameters).items()]
    arguments += [f"+vref={parabolic.VREF:.12e}", f"+seed={int(seed)}", f"+inputs={inputs_file.name}",
                  f"+out={out_file.name}"]
    if bits is not None:
        if len(inputs) != 1:
            raise ModelError("forced bits drive one conversion")
        bits_file = folder / f"{name}_bits.txt"
        bits_file.write_text("".join(str(int(bit)) for bit in bits) + "\n")
        arguments.append(f"+bits={bits_file.name}")
    run(["vvp", "-n", image.name, *arguments], folder)
    return read(out_file, len(inputs), osr)


def read(path, count, osr):
    conversions, current = [], None
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        try:
            if fields[:1] == ["input"] and len(fields) == 3:
                current = (float(fields[2]), [], [])
                conversions.append(current)
            elif fields[:1] == ["cycle"] and len(fields) == 4 and current is not None:
                current[1].append(int(fields[2]))
                current[2].append(float(fields[3]))
            else:
                raise ValueError
        except ValueError:
            raise ModelError(f"{path}:{number}: cannot read '{line}'") from None
    if len(conversions) != count or any(len(bits) != osr for _, bits, _ in conversions):
        raise ModelError(f"{path}: expected {count} conversions of {osr} cycles")
    return [Conversion(vin, np.array(bits), np.array(states)) for vin, bits, states in conversions]
