"""Loop gains of the integrator, the CMFB and both boosters, each opened inside the core that signoff gives."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_params  # noqa: E402
import stability_post  # noqa: E402
from runlog import main_worst, read_figures  # noqa: E402

# OPENINGS
# Each loop opens at the gates that close it. The net keeps its driver and wiring, and the gates move to a net of
# their own. Every device on the gate must join one of the listed channel ends.
OPENINGS = {
    "ncgp": ("gncgp", [{"outp", "nfp"}]),
    "ncgn": ("gncgn", [{"outn", "nfn"}]),
    "pcgp": ("gpcgp", [{"outp", "pfp"}]),
    "pcgn": ("gpcgn", [{"outn", "pfn"}]),
    "cmc": ("gcmc", [{"nfp", "vss"}, {"nfn", "vss"}]),
}
PROBES = ["nfp", "nfn", "pfp", "pfn"]
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


class NetlistError(ValueError):
    pass


def subcircuits(text):
    """name: (ports, element lines as word lists)"""
    cells, name = {}, None
    for line in text.splitlines():
        words = re.split(r"\s[;$]", line)[0].split()
        if not words or words[0][0] in "*$;":
            continue
        if words[0][0] == "+":
            raise NetlistError("continuation lines are not read")
        if words[0].lower() == ".subckt":
            name = words[1]
            cells[name] = (words[2:], [])
        elif words[0].lower() == ".ends":
            name = None
        elif name:
            cells[name][1].append(words)
    return cells


def model_of(words):
    """Index of an instance's subcircuit or model name: the last word before its parameters."""
    index = len(words) - 1
    while "=" in words[index]:
        index -= 1
    return index


def flatten(cells, name, nets=None, prefix=""):
    """The cell's elements with its own subcircuits expanded and inner nets named INSTANCE_NET, as extracted."""
    ports, body = cells[name]
    nets = nets if nets is not None else {port: port for port in ports}
    flat = []
    for words in body:
        if words[0][0] in "xX":
            index = model_of(words)
            if words[index] in cells:
                child = words[0].lower()
                inner = [nets.get(net, prefix + net) for net in words[1:index]]
                flat += flatten(cells, words[index], dict(zip(cells[words[index]][0], inner)), f"{prefix}{child}_")
                continue
        else:
            index = 3
        name = words[0][0] + prefix + words[0][1:] if prefix else words[0]
        flat.append([name] + [nets.get(net, prefix + net) for net in words[1:index]] + words[index:])
    return flat


def open_core(text, cell="core"):
    """The core as a subcircuit named core_open, with each opening's driver and gate nets and the probes as ports."""
    cells = subcircuits(text)
    if cell not in cells:
        raise NetlistError(f"the netlist has no subcircuit {cell}")
    ports = cells[cell][0]
    elements = flatten(cells, cell)
    nets = {net for words in elements for net in words[1:model_of(words) if words[0][0] in "xX" else 3]}
    for net in list(OPENINGS) + PROBES:
        if net not in nets:
            raise NetlistError(f"the core has no net {net}")
    opened = {net: 0 for net in OPENINGS}
    for words in elements:
        if words[0][0] not in "xX" or words[model_of(words)] not in MOS:
            continue
        drain, gate, source = words[1:4]
        if gate in OPENINGS:
            gate_net, channels = OPENINGS[gate]
            if {drain, source} not in channels:
                raise NetlistError(f"{words[0]} on {gate} joins {drain} and {source}, not a device of that loop")
            words[2] = gate_net
            opened[gate] += 1
    closed = [net for net, count in opened.items() if not count]
    if closed:
        raise NetlistError(f"no gate found on {' '.join(closed)}")
    extra = [port for net, (gate_net, _) in OPENINGS.items() for port in (net, gate_net)] + PROBES
    lines = [f".subckt core_open {' '.join(ports + extra)}"]
    lines += [" ".join(words) for words in elements]
    return "\n".join(lines + [".ends core_open", ""])


def main():
    try:
        setting = model_params.environment()
        folder = Path(setting["dir"])
        opened = folder / "core_open.spice"
        opened.write_text(open_core(Path(setting["netlist"]).read_text()))
        log = model_params.simulate(folder / "loops", "benches/stability.sp", setting, includes=[opened])
        (folder / "run.log").write_text(log)
    except (model_params.ModelError, NetlistError, OSError) as failure:
        print(f"stability failed: {failure}", file=sys.stderr)
        return 1
    for name, value in read_figures(folder / "run.log").items():
        print(f"{name} = {value:.6g}")
    return main_worst(stability_post.GROUPS)


if __name__ == "__main__":
    sys.exit(main())
