import os
import sys

import klayout.db as db

sys.modules.setdefault("pya", db)
kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [kit, kit + "/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)

# DEVICES
# name, type, total w and l in um, fingers, drain gate source bulk. Prefixes: boost_n (N.), boost_p (P.), cmfb (C.).
DEVICES = """
MT    pmos 70   0.5  14 tail vbp vdd vdd
M1    pmos 18   0.13 4  nfp inp tail tail
M2    pmos 18   0.13 4  nfn inn tail tail
MS1   nmos 13.6 1    4  nfp vbn vss vss
MS2   nmos 13.6 1    4  nfn vbn vss vss
MC1   nmos 10.2 1    2  nfp cmc vss vss
MC2   nmos 10.2 1    2  nfn cmc vss vss
MN1   nmos 18   0.75 2  outp ncgp nfp vss
MN2   nmos 18   0.75 2  outn ncgn nfn vss
MP1   pmos 58   0.5  8  pfp vbp vdd vdd
MP2   pmos 58   0.5  8  pfn vbp vdd vdd
MQ1   pmos 42   0.35 4  outp pcgp pfp vdd
MQ2   pmos 42   0.35 4  outn pcgn pfn vdd
N.MR1 pmos 4    0.5  2  n_rtop vbp vdd vdd
N.MR2 nmos 0.66 0.5  1  n_rtop vbnc n_ref vss
N.MR3 nmos 0.75 1    1  n_ref vbn vss vss
N.TP  pmos 9.5  0.5  5  n_tp vbp vdd vdd
N.IP  pmos 2    0.13 1  n_ap nfp n_tp n_tp
N.RP  pmos 2    0.13 1  n_bp n_ref n_tp n_tp
N.DAP nmos 0.5  0.25 1  n_ap n_ap vss vss
N.DBP nmos 0.38 0.75 1  n_bp n_bp vss vss
N.OAP nmos 1    0.25 1  n_cp n_ap vss vss
N.OBP nmos 0.75 0.75 1  ncgp n_bp vss vss
N.PCP pmos 1.5  0.5  1  n_cp n_cp vdd vdd
N.POP pmos 1.5  0.5  1  ncgp n_cp vdd vdd
N.TN  pmos 9.5  0.5  5  n_tn vbp vdd vdd
N.IN  pmos 2    0.13 1  n_an nfn n_tn n_tn
N.RN  pmos 2    0.13 1  n_bn n_ref n_tn n_tn
N.DAN nmos 0.5  0.25 1  n_an n_an vss vss
N.DBN nmos 0.38 0.75 1  n_bn n_bn vss vss
N.OAN nmos 1    0.25 1  n_cn n_an vss vss
N.OBN nmos 0.75 0.75 1  ncgn n_bn vss vss
N.PCN pmos 1.5  0.5  1  n_cn n_cn vdd vdd
N.PON pmos 1.5  0.5  1  ncgn n_cn vdd vdd
P.MR1 pmos 2.5  0.5  2  p_ref vbp vdd vdd
P.MR2 pmos 2    0.25 1  p_rbot vbpc p_ref vdd
P.MR3 nmos 1.2  1    1  p_rbot vbn vss vss
P.TP  nmos 3.3  1    2  p_tp vbn vss vss
P.IP  nmos 1.2  0.13 1  p_ap pfp p_tp vss
P.RP  nmos 1.2  0.13 1  p_bp p_ref p_tp vss
P.DAP pmos 1.6  0.25 1  p_ap p_ap vdd vdd
P.DBP pmos 0.8  0.5  1  p_bp p_bp vdd vdd
P.OAP pmos 3.2  0.25 2  p_cp p_ap vdd vdd
P.OBP pmos 1.6  0.5  1  pcgp p_bp vdd vdd
P.NCP nmos 0.5  0.5  1  p_cp p_cp vss vss
P.NOP nmos 0.5  0.5  1  pcgp p_cp vss vss
P.TN  nmos 3.3  1    2  p_tn vbn vss vss
P.IN  nmos 1.2  0.13 1  p_an pfn p_tn vss
P.RN  nmos 1.2  0.13 1  p_bn p_ref p_tn vss
P.DAN pmos 1.6  0.25 1  p_an p_an vdd vdd
P.DBN pmos 0.8  0.5  1  p_bn p_bn vdd vdd
P.OAN pmos 3.2  0.25 2  p_cn p_an vdd vdd
P.OBN pmos 1.6  0.5  1  pcgn p_bn vdd vdd
P.NCN nmos 0.5  0.5  1  p_cn p_cn vss vss
P.NON nmos 0.5  0.5  1  pcgn p_cn vss vss
C.S1N nmos 0.5  0.13 1  rtp phi2 vcmo vss
C.S1P pmos 1    0.13 1  rtp phi2b vcmo vdd
C.S2N nmos 0.5  0.13 1  rbp phi2 vbn vss
C.S2P pmos 1    0.13 1  rbp phi2b vbn vdd
C.S3N nmos 0.5  0.13 1  rtn phi2 vcmo vss
C.S3P pmos 1    0.13 1  rtn phi2b vcmo vdd
C.S4N nmos 0.5  0.13 1  rbn phi2 vbn vss
C.S4P pmos 1    0.13 1  rbn phi2b vbn vdd
C.S5N nmos 2    0.13 1  rtp phir outp vss
C.S5P pmos 4    0.13 1  rtp phirb outp vdd
C.S6N nmos 2    0.13 1  rbp phir cmc vss
C.S6P pmos 4    0.13 1  rbp phirb cmc vdd
C.S7N nmos 2    0.13 1  rtn phir outn vss
C.S7P pmos 4    0.13 1  rtn phirb outn vdd
C.S8N nmos 2    0.13 1  rbn phir cmc vss
C.S8P pmos 4    0.13 1  rbn phirb cmc vdd
"""

# CAPACITORS
# name: side in um, top plate, bottom plate
CAPACITORS = {
    "CSP": (4, "stp", "sbp"), "CSN": (4, "stn", "sbn"),
    "CIP": (4, "vgp", "fbp"), "CIN": (4, "vgn", "fbn"),
    "N.CCP": (4, "ncgp", "vss"), "N.CCN": (4, "ncgn", "vss"),
    "P.CCP": (3, "pcgp", "vss"), "P.CCN": (3, "pcgn", "vss"),
    "C.CCP": (4, "outp", "cmc"), "C.CCN": (4, "outn", "cmc"),
    "C.CRP": (2.7, "rtp", "rbp"), "C.CRN": (2.7, "rtn", "rbn"),
    "DUMMY": (4, "vss", "vss"),
}

# Units of Ci (A, B for the P and N sides) and Cs (C, E) in one common centroid, inside a ring of dummies (d).
ARRAY = ["dddddd", "dBABAd", "dECCEd", "dABABd", "dddddd"]
LETTERS = {"A": "CIP", "B": "CIN", "C": "CSP", "E": "CSN", "d": "DUMMY"}

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Via1": (19, 0),
          "Metal3": (30, 0), "Via2": (29, 0), "Metal4": (50, 0), "Via3": (49, 0), "Metal5": (67, 0), "Via4": (66, 0),
          "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0), "Metal3.pin": (30, 2), "Metal3.label": (30, 25)}
PORTS = "vgp vgn inp inn outp outn fbp fbn stp stn sbp sbn phir phirb phi2 phi2b vcmo vbn vbnc vbp vbpc vdd vss".split()

PITCH = 1.0  # net tracks, 0.3 wide
SPINE_GAP = 2.0  # between Metal4 spines that run side by side

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("core")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
devices = {}
for line in DEVICES.split("\n"):
    if line.strip():
        name, kind, w, l, fingers, *nets = line.split()
        devices[name] = (kind, float(w), float(l), int(fingers), *nets)


def rect(name, x1, y1, x2, y2, cell=None):
    (cell or top).shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, half, cell=None):
    rect(name, x - half, y - half, x + half, y + half, cell)


def place(row, cell_name, x, y, parameters):
    cell = layout.create_cell(cell_name, "SG13_dev", parameters)
    row.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    return cell


def boxes(cell, name):
    region = db.Region(cell.begin_shapes_rec(layer[name])).merged()
    return sorted((box.to_dtype(layout.dbu) for box in (polygon.bbox() for polygon in region.each())), key=lambda b: b.left)


class Row:
    """One row of devices drawn in its own cell at y = 0, with the stubs that its channel must reach."""

    def __init__(self, name, stub_layer):
        self.cell = layout.create_cell(name)
        self.stub_layer = stub_layer
        self.stubs = []  # x, y in the row, net
        self.keepout = []  # x spans of capacitor plates
        self.height = 0.0


# TRANSISTOR ROWS
# Every terminal gets a Metal2 stub up to its net's Metal3 track in the channel above the row.
def transistor(row, x, kind, w, l, fingers, drain, gate, source, bulk, strap_from=None):
    cell = place(row.cell, kind, x, 0, {"w": f"{w:.3f}u", "l": f"{l:.3f}u", "ng": str(fingers)})
    height = w / fingers
    for index, strip in enumerate(boxes(cell, "Metal1")):
        middle = x + strip.center().x
        rect("Metal1", middle - 0.15, height - 0.3, middle + 0.15, height, row.cell)
        row.stubs.append((middle, height - 0.15, drain if index % 2 else source))
    fingers_right = boxes(cell, "GatPoly")[-1].right
    rect("GatPoly", x - 0.6 if strap_from is None else strap_from, -0.51, x + fingers_right, -0.18, row.cell)
    if strap_from is None:
        square("Cont", x - 0.45, -0.36, 0.08, row.cell)
        rect("Metal1", x - 0.6, -0.54, x - 0.3, -0.18, row.cell)
        row.stubs.append((x - 0.45, -0.36, gate))
    return boxes(cell, "Activ")[-1].right, height, x + fingers_right


def matched(first, second):
    """Single-finger units of a pair in ABBA order, with a dummy at each end shorted to the bulk."""
    kind, w, l, fingers, *nets = devices[first]
    unit = (kind, w / fingers, l, 1)
    order = [devices[first][4:] if index % 4 in (0, 3) else devices[second][4:] for index in range(2 * fingers)]
    dummy = unit + (nets[3],) * 4
    return [dummy] + [unit + tuple(nets) for nets in order] + [dummy]


def single(*names):
    return [devices[name] for name in names]


def mos_row(name, items):
    row = Row(name, "Metal2")
    x, wells, well, strap = 0.0, [], None, (None, None)
    for item in items:
        kind = item[0]
        # A well runs over neighbours on its own net and ends at NMOS, at a substrate tap or at another well. Wells
        # on other nets keep 3 um apart, and substrate devices keep 1 um more from a well on either side.
        region = item[1] if kind == "ntap" else item[7] if kind == "pmos" else None
        if region != well:
            if x > 0:
                x += 3.0 if region and well else 1.0
            if region:
                wells.append([region, None])
            well = region
        if kind in ("ptap", "ntap"):
            place(row.cell, kind + "1", x, 0, {"w": "1u", "l": "1u"})
            rect("Metal1", x + 0.35, 0.35, x + 0.65, 0.65, row.cell)
            row.stubs.append((x + 0.5, 0.5, item[1]))
            right, height = 1.0, 1.0
            strap = (None, None)
        else:
            # Neighbours on one gate net share a poly strap and a single gate stub.
            right, height, end = transistor(row, x, *item, strap[1] if strap[0] == item[5] else None)
            strap = (item[5], end)
        if well:
            box = db.DBox(x - 0.6, -0.54, x + right, height)
            wells[-1][1] = box if wells[-1][1] is None else wells[-1][1] + box
        row.height = max(row.height, height)
        x += right + 1.0
    for _, box in wells:
        rect("NWell", box.left - 0.5, box.bottom - 0.5, box.right + 0.5, box.top + 0.5, row.cell)
    return row


# CAPACITOR ROWS
# The bottom plate drops through Via4 in its Metal5 rim. The top plate leaves on a TopMetal1 tab to a
# Metal5 island, because the plate's own Metal5 is the bottom plate. Metal4 stubs go down to Metal3 tracks below the row.
def cap_row(name, names, pitch):
    row = Row(name, "Metal4")
    for column, name in enumerate(names):
        side, top_net, bottom_net = CAPACITORS[name]
        x = column * pitch
        plate = boxes(place(row.cell, "cmim", x, 0, {"w": f"{side}u", "l": f"{side}u"}), "TopMetal1")[0]
        tab = x + plate.right - 0.82
        square("Via4", x + 0.3, -0.3, 0.095, row.cell)
        rect("TopMetal1", tab - 0.82, -1.79, tab + 0.82, plate.top, row.cell)
        rect("Metal5", tab - 0.31, -1.85, tab + 0.31, -0.85, row.cell)
        square("TopVia1", tab, -1.16, 0.21, row.cell)
        square("Via4", tab, -1.695, 0.095, row.cell)
        row.stubs += [(x + 0.3, -0.3, bottom_net), (tab, -1.695, top_net)]
        row.keepout.append((x - 0.6, x + side + 0.6))
    row.height = max(CAPACITORS[name][0] for name in names)
    return row


# FLOOR PLAN
# Bottom to top: the PMOS booster, the sources with their cascodes, loop capacitors, the sinks with theirs, the NMOS
# booster, the input pair, then the Cs and Ci array. Each booster lies in one row beside the cascodes that it drives
# and the node that it senses. Along its row each side runs round its own loop, from the PMOS mirror through the
# NMOS mirror, the tail and the input pair to the output mirror, so that only the output net spans the side, and the
# replica sits between the sides.
# Every booster device is one to two um tall, so that no stub in the row is longer than its channel needs.
BOOST_N = [("ntap", "vdd"), "N.POP", "N.PCP", ("ptap", "vss"), "N.OAP", "N.DAP", ("ntap", "vdd"), "N.TP",
           ("ntap", "n_tp"), "N.IP", "N.RP", ("ptap", "vss"), "N.DBP", "N.OBP", "N.MR3", "N.MR2", "N.OBN", "N.DBN",
           ("ntap", "n_tn"), "N.RN", "N.IN", ("ntap", "vdd"), "N.TN", ("ptap", "vss"), "N.DAN", "N.OAN",
           ("ntap", "vdd"), "N.PCN", "N.PON", "N.MR1"]
BOOST_P = [("ptap", "vss"), "P.NOP", "P.NCP", ("ntap", "vdd"), "P.OAP", "P.DAP", ("ptap", "vss"), "P.IP", "P.TP",
           "P.RP", ("ntap", "vdd"), "P.DBP", "P.OBP", "P.MR1", "P.MR2", "P.OBN", "P.DBN", ("ptap", "vss"), "P.MR3",
           "P.RN", "P.TN", "P.IN", ("ntap", "vdd"), "P.DAN", "P.OAN", ("ptap", "vss"), "P.NCN", "P.NON"]


def booster(order):
    return [item if isinstance(item, tuple) else devices[item] for item in order]


switches = [name for name in devices if name.startswith("C.")]
rows = [
    mos_row("boost_p", booster(BOOST_P)),
    mos_row("sources", [("ntap", "vdd")] + matched("MP1", "MP2") + [("ntap", "vdd")] + matched("MQ1", "MQ2")
            + [("ntap", "vdd")] + single(*(name for name in switches if devices[name][0] == "pmos"))
            + [("ntap", "vdd")] + single("MT") + [("ntap", "vdd")]),
    cap_row("loop_caps", [name for name in CAPACITORS if "." in name], 10.5),
    mos_row("sinks", [("ptap", "vss")] + matched("MS1", "MS2") + [("ptap", "vss")] + matched("MC1", "MC2")
            + matched("MN1", "MN2") + [("ptap", "vss")]
            + single(*(name for name in switches if devices[name][0] == "nmos")) + [("ptap", "vss")]),
    mos_row("boost_n", booster(BOOST_N)),
    mos_row("input_pair", [("ntap", "tail")] + matched("M1", "M2") + [("ntap", "tail")]),
]
rows += [cap_row(f"array{index}", [LETTERS[letter] for letter in line], 6.0)
         for index, line in enumerate(reversed(ARRAY))]


# SPINES
# A net in several channels gets one Metal4 spine where it lengthens the net's tracks least. Spines keep clear of
# each other, of the Metal4 stubs under capacitor rows and, where they can, of the plates, which would load them.
# The nets that set settling choose first.
CRITICAL = "vgp vgn inp inn outp outn fbp fbn nfp nfn pfp pfn ncgp ncgn pcgp pcgn".split()
spines, nets_of = {}, [{net for _, _, net in row.stubs} for row in rows]
right = max(x for row in rows for x, _, _ in row.stubs)
shared = [net for nets in nets_of for net in nets if sum(net in other for other in nets_of) > 1]
for net in sorted(set(shared), key=lambda net: (net not in CRITICAL, -shared.count(net), net)):
    reach = [index for index, nets in enumerate(nets_of) if net in nets]
    low, high = min(reach), max(reach)
    spans = [[x for x, _, name in rows[index].stubs if name == net] for index in reach]

    def cost(x):
        if any(abs(x - other) < SPINE_GAP and low <= other_high and other_low <= high
               for other, other_low, other_high in spines.values()):
            return None
        if any(abs(x - stub) < 0.6 for row in rows[low:high + 1] if row.stub_layer == "Metal4"
               for stub, _, name in row.stubs if name != net):
            return None
        plates = sum(left < x < end for row in rows[low:high] for left, end in row.keepout)
        return sum(max(min(xs) - x, 0, x - max(xs)) for xs in spans) + 20 * plates

    candidates = [(cost(x), x) for x in (step * 0.1 for step in range(-50, int(right * 10) + 50))]
    spines[net] = (min((c, x) for c, x in candidates if c is not None)[1], low, high)


# CHANNELS
# Each track spans its net's stubs and spine only. Nets with the most stubs take the lines nearest the devices,
# and tracks that do not overlap share a line.
def pack(row):
    spans = {}
    for x, _, net in row.stubs + [(spines[net][0], 0, net) for net in spines if net in {n for _, _, n in row.stubs}]:
        left, end = spans.get(net, (x, x))
        spans[net] = (min(left, x), max(end, x))
    stubs = {net: sum(name == net for _, _, name in row.stubs) for net in spans}
    lines, tracks = [], {}
    for net in sorted(spans, key=lambda net: (-stubs[net], spans[net])):
        left, end = spans[net]
        left, end = left - 0.15, max(end + 0.15, left + 0.85)
        line = next((index for index, taken in enumerate(lines)
                     if all(end + 0.6 < other_left or other_end + 0.6 < left for other_left, other_end in taken)),
                    len(lines))
        lines[line:line + 1] = [(lines[line] if line < len(lines) else []) + [(left, end)]]
        tracks[net] = (line, left, end)
    if row.stub_layer == "Metal4":
        tracks = {net: (len(lines) - 1 - line, left, end) for net, (line, left, end) in tracks.items()}
    return tracks, len(lines)


# PLACEMENT AND WIRING
levels, labelled = {}, set()
y = 1.0
for row in rows:
    tracks, count = pack(row)
    if row.stub_layer == "Metal2":
        base, origin, after = y + row.height + 0.8, y, y + row.height + 0.8 + count * PITCH + 1.5
        vias = ("Via1", "Via2")
    else:
        base = y + 0.5
        origin = base + count * PITCH + 2.0
        after = origin + row.height + 1.5
        vias = (None, "Via3")
    top.insert(db.DCellInstArray(row.cell.cell_index(), db.DTrans(0, origin)))
    for net, (line, left, end) in tracks.items():
        track = base + line * PITCH
        levels.setdefault(net, []).append(track)
        rect("Metal3", left, track - 0.15, end, track + 0.15)
        # A capacitor's own Metal4 stub on the spine already joins the track, and a second via there would merge.
        if net in spines and not any(row.stub_layer == "Metal4" and name == net and abs(x - spines[net][0]) < 0.4
                                     for x, _, name in row.stubs):
            square("Via3", spines[net][0], track, 0.095)
        if net in PORTS and net not in labelled:
            labelled.add(net)
            rect("Metal3.pin", left, track - 0.15, end, track + 0.15)
            top.shapes(layer["Metal3.label"]).insert(db.DText(net, db.DTrans(left + 0.5, track)))
    for x, stub_y, net in row.stubs:
        stub_y += origin
        track = base + tracks[net][0] * PITCH
        if vias[0]:
            square(vias[0], x, stub_y, 0.095)
        rect(row.stub_layer, x - 0.13, min(stub_y, track) - 0.145, x + 0.13, max(stub_y, track) + 0.145)
        square(vias[1], x, track, 0.095)
    y = after
for net, (x, _, _) in spines.items():
    rect("Metal4", x - 0.15, min(levels[net]) - 0.15, x + 0.15, max(levels[net]) + 0.15)

missing = set(PORTS) - labelled
if missing:
    sys.exit(f"ports without a track: {' '.join(sorted(missing))}")
output = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"
os.makedirs(os.path.dirname(output), exist_ok=True)
layout.write(output)
