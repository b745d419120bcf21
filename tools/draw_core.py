import json
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

# DEVICE SIZES
# Each entry matches the device of the same name in blocks/*.sp.
SIZES = {
    "stage.Cin": dict(w=40, l=40),
    "stage.Rbias": dict(w=0.5, l=40),
    "stage.Cex": dict(w=6, l=6),
    "stage.M1": dict(w=245, l=0.13, ng=35),
    "stage.M2": dict(w=245, l=0.13, ng=35),
    "stage.Cout": dict(w=24, l=24),
    "stage.Cdec": dict(w=65, l=65, copies=16),
    "stage.Rdamp": dict(w=60, l=0.5),
    "stage.Cdamp": dict(w=65, l=65, copies=16),
    "bank.Cu": dict(w=3.6, l=3.6),
    "bank.Cfix": dict(w=8.5, l=8.5),
    "bank.Msw": dict(w=4, l=0.13, ng=2),
    "bank.Rpu": dict(w=0.5, l=40),
    "bank.Ia": dict(wn=0.5, wp=1),
    "bank.Ib_small": dict(wn=1, wp=2),
    "bank.Ib_large": dict(wn=2, wp=4),
    "det.Men": dict(wn=0.5, wp=1),
    "det.Msm": dict(wn=0.5, wp=1),
    "det.Cc": dict(w=10, l=10),
    "det.Rg": dict(w=0.5, l=40),
    "det.Mhd": dict(w=16, l=0.13, ng=4),
    "det.Mf": dict(w=36, l=0.13, ng=9),
    "det.Mt": dict(w=15, l=2, ng=15),
    "det.C1": dict(w=38, l=38),
    "det.Rf": dict(w=1, l=3.5),
    "det.Cenv": dict(w=31, l=31),
    "det.Mhn": dict(w=4, l=0.13),
    "det.Mhp": dict(w=24, l=0.13, ng=4),
    "det.Mdn": dict(w=2, l=0.13),
    "det.Mdp": dict(w=24, l=0.13, ng=4),
    "det.Ck": dict(w=2.1, l=2.1),
    "det.Chold": dict(w=31, l=31),
    "cmp.Rsw": dict(w=0.5, l=40),
    "cmp.Csw": dict(w=7, l=7),
    "cmp.Is": dict(wn=0.5, wp=1),
    "cmp.Ic1": dict(wn=0.5, wp=1),
    "cmp.Ic2": dict(wn=1, wp=2),
    "cmp.Tn": dict(w=1, l=0.13),
    "cmp.Tp": dict(w=2, l=0.13),
    "cmp.Mtail": dict(w=4, l=0.13, ng=2),
    "cmp.Min": dict(w=8, l=1, ng=4),
    "cmp.Rb": dict(w=0.5, l=40),
    "cmp.Mb": dict(w=8, l=1, ng=2),
    "cmp.Mbe": dict(w=4, l=0.13),
    "cmp.Mpt": dict(w=8, l=1, ng=2),
    "cmp.Mpre": dict(w=16, l=1, ng=8),
    "cmp.Cp": dict(w=6, l=6),
    "cmp.Rl": dict(w=0.5, l=40),
    "cmp.Mn": dict(w=8, l=0.26, ng=2),
    "cmp.Mp": dict(w=8, l=0.26, ng=2),
    "cmp.Mr": dict(w=1, l=0.13),
    "cmp.Isr": dict(wn=1, wp=0.5),
    "cmp.Norn": dict(w=0.5, l=0.13),
    "cmp.Norp": dict(w=2, l=0.13),
    "cmp.Iq1": dict(wn=0.5, wp=1),
    "cmp.Iq2": dict(wn=1, wp=2),
    "bias.Md": dict(w=7, l=0.13),
    "bias.Mc": dict(w=7, l=0.13),
    "bias.Mp1": dict(w=56, l=0.5, ng=14),
    "bias.Mp2": dict(w=4, l=0.5),
    "bias.Mdt": dict(w=1, l=2),
    "bias.Rf": dict(w=0.5, l=20),
    "bias.Rfd": dict(w=0.5, l=20),
    "bias.Cf": dict(w=40, l=40),
    "bias.Cfd": dict(w=20, l=20),
}

PORTS = "rf s d out vb vbd b0 b1 b2 b3 b4 smp det_en swap cmp_en q vdd vss".split()
MIRROR_PORTS = "iref vb vbd vdd vss".split()

# Metal widths of the wider nets, um; every other net is drawn at NARROW
WIDE = {"vdd": 2.0, "vss": 2.0, "damp": 2.0, "d": 0.5, "s": 1.0, "rf": 1.0, "out": 1.0,
        "stage.g": 0.6, "stage.x": 1.0}
NARROW = 0.26

# nets whose tracks lie next to the devices, to keep their stubs short
FIRST = ["d", "s", "stage.x", "stage.g"]

ROOT = Path(__file__).resolve().parents[1]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

# GDS LAYERS
ACTIV, GATPOLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0), 7: (134, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0), 6: (133, 0)}
TEXT = {3: (30, 25), 4: (50, 25), 5: (67, 25), 6: (126, 25), 7: (134, 25)}
PIN = {3: (30, 2), 4: (50, 2), 5: (67, 2), 6: (126, 2), 7: (134, 2)}

VIA_SIZE = {1: 0.19, 2: 0.19, 3: 0.19, 4: 0.19, 5: 0.42, 6: 0.9}
VIA_SPACE = {1: 0.29, 2: 0.29, 3: 0.29, 4: 0.29, 5: 0.42, 6: 1.06}
VIA_ENCLOSURE = {1: 0.05, 2: 0.05, 3: 0.05, 4: 0.05, 5: 0.42, 6: 0.5}

# The RF nets climb from their plates and tracks to TopMetal2. The tank node runs in bars over the
# rows and a trunk left of them, and s in a line from Cex to a strap over the M1 sources. A vss
# return runs beside every line and landing.
TOP_NETS = {"d", "s", "rf", "out"}
TRUNK_X = -3.0
TOP_WIDTH = 2.0
RETURN_GAP = 4.0  # edge to edge


def build_pcells(spec_path, gds_path):
    """Runs under the klayout Python: draws each kit PCell once and writes them as static cells."""
    lib = PDK / "libs.tech/klayout/python"
    sys.path += [str(lib), str(lib / "pycell4klayout-api/source/python")]
    import klayout.db as db
    sys.modules["pya"] = db
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    layout = db.Layout()
    layout.dbu = 0.001
    for name, (pcell, params) in json.loads(Path(spec_path).read_text()).items():
        variant = layout.create_cell(pcell, "SG13_dev", params)
        static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
        static.name = name
    layout.write(gds_path)


if __name__ == "__main__" and len(sys.argv) == 4 and sys.argv[1] == "--pcells":
    build_pcells(sys.argv[2], sys.argv[3])
    sys.exit(0)

import gdstk  # noqa: E402


def snap(value):
    return round(value / 0.005) * 0.005


class Shapes:
    def __init__(self):
        self.rects = []
        self.refs = []

    def rect(self, layer, x0, y0, x1, y1):
        self.rects.append((layer, snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))

    def vias(self, level, x0, y0, x1, y1):
        """Fills the rectangle with vias of one level, each enclosed by both metals."""
        size, space = VIA_SIZE[level], VIA_SPACE[level]
        placed = []
        for low, high in ((x0, x1), (y0, y1)):
            room = high - low - 2 * VIA_ENCLOSURE[level]
            if room < size:
                # a narrow line holds its via with 0.03 um at the sides and the full end enclosure
                room = high - low - 0.06
            count = max(1, int((room + space) // (size + space)))
            span = count * size + (count - 1) * space
            assert span <= high - low, (level, x0, y0, x1, y1)
            start = (low + high - span) / 2
            placed.append([start + index * (size + space) for index in range(count)])
        for x in placed[0]:
            for y in placed[1]:
                self.rect(VIA[level], x, y, x + size, y + size)

    def stack(self, low, high, x, y, width):
        """Vias from metal low up to metal high, centred on (x, y)."""
        half = max(width, 0.4) / 2
        self.column(low, high, x - half, y - half, x + half, y + half)

    def column(self, low, high, x0, y0, x1, y1):
        """Vias from metal low up to metal high over the whole rectangle."""
        for level in range(low, high):
            if level > low:
                self.rect(METAL[level], x0, y0, x1, y1)
            self.vias(level, x0, y0, x1, y1)


# PCELL GEOMETRY
class Library:
    def __init__(self, name):
        self.name = name
        self.wanted = {}
        self.cells = {}

    def want(self, pcell, params):
        key = pcell + "_" + "_".join(f"{k}{v}" for k, v in sorted(params.items()))
        name = key.replace(".", "p").replace("-", "m")
        self.wanted[name] = (pcell, params)
        return name

    def build(self, folder):
        spec = folder / f"{self.name}_pcells.json"
        gds = folder / f"{self.name}_pcells.gds"
        spec.write_text(json.dumps(self.wanted, indent=1))
        python = os.environ.get("PYTHON_EXE", "python3")
        # The kit's PCell library writes and deletes a preprocessed module under a fixed name in
        # the temporary folder, so two layouts drawn at once would race on it: each run gets its own.
        with tempfile.TemporaryDirectory(prefix="pcells_") as scratch:
            subprocess.run([python, __file__, "--pcells", str(spec), str(gds)], check=True,
                           env=dict(os.environ, TMPDIR=scratch))
        self.gds = gdstk.read_gds(str(gds))
        self.cells = {cell.name: cell for cell in self.gds.cells}

    def boxes(self, name, layer):
        if name not in self.cells:
            return [(0, 0, 1, 1)]
        found = set()
        for polygon in self.cells[name].polygons:
            if (polygon.layer, polygon.datatype) == layer:
                (x0, y0), (x1, y1) = polygon.bounding_box()
                found.add((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
        return sorted(found)

    def bbox(self, name):
        if name not in self.cells:
            return 0, 0, 1, 1
        (x0, y0), (x1, y1) = self.cells[name].bounding_box()
        return x0, y0, x1, y1


def um(value):
    return f"{value:g}u"


# COMPONENTS
class Component:
    """Devices drawn as one unit in a row, with pins that rise on Metal2 to the channel above."""

    def __init__(self, label):
        self.label = label
        self.shapes = Shapes()
        self.pins = []  # (x, stub bottom, net, width)
        self.top_pins = []  # (x, y, net) of a TopVia2
        self.box = [0, 0, 0, 0]

    def grow(self, x0, y0, x1, y1):
        self.box = [min(self.box[0], x0), min(self.box[1], y0), max(self.box[2], x1), max(self.box[3], y1)]


def width_of(net):
    return WIDE.get(net, NARROW)


def mos(lib, label, kind, size, drain, gate, source):
    ng = size.get("ng", 1)
    params = {"w": um(size["w"]), "l": um(size["l"]), "ng": ng}
    name = lib.want(kind, params)
    part = Component(label)
    part.shapes.refs.append((name, 0, 0, 0))
    x0, y0, x1, y1 = lib.bbox(name)
    part.grow(x0, y0, x1, y1)
    active = max(lib.boxes(name, ACTIV), key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
    top = active[3]
    strips = sorted({(box[0], box[2]) for box in lib.boxes(name, METAL[1])})
    gates = sorted({(box[0], box[2]) for box in lib.boxes(name, GATPOLY)})
    nets = (source, drain)
    for index, (left, right) in enumerate(strips):
        centre = (left + right) / 2
        part.shapes.rect(METAL[1], centre - 0.145, top - 0.29, centre + 0.145, top)
        part.shapes.vias(1, centre - 0.145, top - 0.29, centre + 0.145, top)
        part.pins.append((centre, top - 0.29, nets[index % 2], NARROW))

    # gate contact at the left end of a poly bar above the active
    bar = (top + 0.10, top + 0.46)
    part.shapes.rect(GATPOLY, -0.9, bar[0], gates[-1][1], bar[1])
    part.shapes.rect(CONT, -0.8, top + 0.2, -0.64, top + 0.36)
    part.shapes.rect(METAL[1], -0.87, top + 0.12, -0.57, top + 0.44)
    part.shapes.vias(1, -0.865, top + 0.135, -0.575, top + 0.425)
    part.pins.append((-0.72, top + 0.135, gate, NARROW))
    part.grow(-1.0, y0, x1, top + 0.5)

    if kind == "pmos":
        # An NWell wider than 3 um grows a buried layer, so the tap sits close. Beside a tall
        # device the tap runs the device's height, or the buried layer leaves a notch narrower
        # than NBL.a allows.
        height = max(1.0, round(active[3] - active[1], 2))
        tap = lib.want("ntap1", {"w": "1u", "l": um(height)})
        tap_x = active[2] + 0.6
        part.shapes.refs.append((tap, tap_x, 0, 0))
        part.shapes.rect(NWELL, x0, y0, tap_x + 1.24, max(y1, 1.24))
        part.shapes.vias(1, tap_x + 0.355, 0.355, tap_x + 0.645, 0.645)
        part.pins.append((tap_x + 0.5, 0.355, "vdd", NARROW))
        part.grow(x0, y0, tap_x + 1.24, max(y1, 1.24))
    return part


def inverter(lib, label, size, node_in, node_out):
    n = mos(lib, label + ".n", "nmos", dict(w=size["wn"], l=0.13), node_out, node_in, "vss")
    p = mos(lib, label + ".p", "pmos", dict(w=size["wp"], l=0.13), node_out, node_in, "vdd")
    return [n, p]


def ptap(lib, label="tap"):
    name = lib.want("ptap1", {})
    part = Component(label)
    part.shapes.refs.append((name, 0, 0, 0))
    part.shapes.vias(1, 0.245, 0.245, 0.535, 0.535)
    part.pins.append((0.39, 0.245, "vss", NARROW))
    part.grow(-0.03, -0.03, 0.81, 0.81)
    return part


def cap(lib, label, size, top_net, bottom_net):
    w, l = size["w"], size["l"]
    name = lib.want("cmim", {"w": um(w), "l": um(l)})
    part = Component(label)
    part.shapes.refs.append((name, 0, 0, 0))

    # bottom plate: up to TopMetal2 beside the plate, or a Metal5 tab on the left and vias down to Metal2
    if bottom_net in TOP_NETS:
        # The TopMetal1 pad keeps 1.64 um from the top plate. When the top plate climbs too, its
        # tank bar covers the upper edge, so the bottom plate climbs below its right end.
        if top_net in TOP_NETS:
            bx, by = w - 1.0, -2.7
            part.shapes.rect(METAL[5], bx - 1.0, by - 0.55, bx + 1.0, 0)
        else:
            bx, by = -2.64, l + 0.05
            part.shapes.rect(METAL[5], bx - 1.0, by - 0.55, 0, by + 0.55)
        part.shapes.rect(VIA[5], bx - 0.21, by - 0.21, bx + 0.21, by + 0.21)
        part.shapes.rect(METAL[6], bx - 1.0, by - 1.0, bx + 1.0, by + 1.0)
        part.shapes.rect(VIA[6], bx - 0.45, by - 0.45, bx + 0.45, by + 0.45)
        part.top_pins.append((bx, by, bottom_net))
        part.grow(min(bx - 1.0, -0.6), min(by - 1.0, -0.6), w + 0.6, l + 0.6)
    else:
        wb = width_of(bottom_net)
        half = max(wb, 0.4) / 2 + 0.05
        bx, by = -0.6 - 0.1 - half, l + 0.6 - half
        part.shapes.rect(METAL[5], bx - half, by - half, 0, by + half)
        part.shapes.stack(2, 5, bx, by, wb)
        part.pins.append((bx, by - max(wb, 0.4) / 2, bottom_net, wb))
        part.grow(bx - half, -0.6, w + 0.6, l + 0.6)

    # top plate: straight up to TopMetal2, or a TopMetal1 tab to a Metal5 island and down to Metal2
    wt = width_of(top_net)
    cx = min(w / 2, 2.0)
    if top_net in TOP_NETS:
        ty = l - 0.54 - 0.55 - 0.45
        part.shapes.rect(VIA[6], cx - 0.45, ty - 0.45, cx + 0.45, ty + 0.45)
        part.top_pins.append((cx, ty, top_net))
        return part
    island = max(wt, 0.4) / 2 + 0.3
    iy = l + 0.6 + 0.6 + island
    # a plate narrower than two tab widths gets a tab over the whole plate, or TM1.a fails
    if w >= 3.28:
        part.shapes.rect(METAL[6], cx - 0.82, l - 0.6, cx + 0.82, iy + 0.21 + 0.42)
    else:
        part.shapes.rect(METAL[6], min(0.0, cx - 0.82), 0.0, max(w, cx + 0.82), iy + 0.21 + 0.42)
    part.shapes.rect(METAL[5], cx - island, iy - island, cx + island, iy + island)
    part.shapes.rect(VIA[5], cx - 0.21, iy - 0.21, cx + 0.21, iy + 0.21)
    part.shapes.stack(2, 5, cx, iy, wt)
    part.pins.append((cx, iy - max(wt, 0.4) / 2, top_net, wt))
    part.grow(-0.6, -0.6, w + 0.6, iy + 0.21 + 0.42)
    return part


def resistor(lib, label, size, left_net, right_net):
    w, l = size["w"], size["l"]
    name = lib.want("rppd", {"w": um(w), "l": um(l), "b": 0})
    part = Component(label)

    # turned by 90 degrees so that both heads sit on the row
    part.shapes.refs.append((name, 0, 0, 90))
    x0, y0, x1, y1 = lib.bbox(name)
    part.grow(-y1, x0, -y0, x1)
    heads = [(-y1h, x0h, -y0h, x1h) for (x0h, y0h, x1h, y1h) in lib.boxes(name, METAL[1])]
    heads.sort()
    for (hx0, hy0, hx1, hy1), net in zip(heads, (left_net, right_net)):
        top = hy1
        bottom = max(hy0, top - 0.6)
        part.shapes.vias(1, hx0, bottom, hx1, top)
        part.pins.append(((hx0 + hx1) / 2, bottom, net, min(width_of(net), hx1 - hx0)))
    return part


# CIRCUIT
def stage(lib):
    rows = []
    rows.append([
        ptap(lib), mos(lib, "M2", "nmos", SIZES["stage.M2"], "d", "vdd", "stage.x"), ptap(lib),
        mos(lib, "M1", "nmos", SIZES["stage.M1"], "stage.x", "stage.g", "s"), ptap(lib),
    ])
    # two taps ahead of Cout keep the TopMetal1 pad under its right end 1.64 um clear of the
    # bank units' tabs below (TM1.b)
    rows.append([
        ptap(lib), ptap(lib),
        cap(lib, "Cout", SIZES["stage.Cout"], "d", "out"),
        cap(lib, "Cc", SIZES["det.Cc"], "d", "det.gf"),
        cap(lib, "Cfix", SIZES["bank.Cfix"], "d", "vss"),
        resistor(lib, "Rdamp", SIZES["stage.Rdamp"], "vdd", "damp"),
        cap(lib, "Cex", SIZES["stage.Cex"], "stage.g", "s"),
        resistor(lib, "Rbias", SIZES["stage.Rbias"], "vb", "stage.g"),
        cap(lib, "Cin", SIZES["stage.Cin"], "rf", "stage.g"),
    ])
    return rows


# Bank array, 4 by 8 units inside a ring of dummies: bit number, or -1 for a dummy.
BANK_MAP = [
    [4, 3, 4, 2, 4, 3, 4, 1],
    [3, 4, 2, 4, 0, 4, 3, 4],
    [4, 3, 4, -1, 4, 2, 4, 3],
    [1, 4, 3, 4, 2, 4, 3, 4],
]


def bank_row(lib, bits):
    row = []
    for index, bit in enumerate(bits):
        if bit < 0:
            top, node, gate = "vss", "vss", "vss"
        else:
            top, node, gate = "d", f"bank.n{bit}", f"bank.g{bit}"
        row += [cap(lib, "Cu", SIZES["bank.Cu"], top, node),
                mos(lib, "Msw", "nmos", SIZES["bank.Msw"], node, gate, "vss")]
        if index % 2:
            row.append(ptap(lib))
    return row


def bank(lib):
    width = len(BANK_MAP[0]) + 2
    rows = [bank_row(lib, [-1] * width)]
    rows += [bank_row(lib, [-1] + line + [-1]) for line in BANK_MAP]
    rows.append(bank_row(lib, [-1] * width))

    drivers = []
    for bit in range(5):
        second = SIZES["bank.Ib_large"] if bit >= 3 else SIZES["bank.Ib_small"]
        drivers += [ptap(lib)]
        drivers += inverter(lib, f"Ia{bit}", SIZES["bank.Ia"], f"b{bit}", f"bank.bn{bit}")
        drivers += inverter(lib, f"Ib{bit}", second, f"bank.bn{bit}", f"bank.g{bit}")
        drivers += [resistor(lib, f"Rpu{bit}", SIZES["bank.Rpu"], f"bank.n{bit}", f"bank.bn{bit}")]
    return [drivers] + rows


def detector(lib):
    row = [ptap(lib)]
    row += inverter(lib, "Men", SIZES["det.Men"], "det_en", "det.en_n")
    row += inverter(lib, "Msm", SIZES["det.Msm"], "smp", "det.smp_b")
    row += inverter(lib, "Msm2", SIZES["det.Msm"], "det.smp_b", "det.smp_p")
    row += inverter(lib, "Msm3", SIZES["det.Msm"], "det.smp_p", "det.smp_n")
    row += [ptap(lib),
            resistor(lib, "Rg", SIZES["det.Rg"], "vdd", "det.gf"),
            mos(lib, "Mhd", "pmos", SIZES["det.Mhd"], "det.fd", "det.en_n", "vdd"),
            mos(lib, "Mf", "nmos", SIZES["det.Mf"], "det.fd", "det.gf", "det.fs"), ptap(lib),
            mos(lib, "Mt", "nmos", SIZES["det.Mt"], "det.fs", "vbd", "vss"), ptap(lib),
            resistor(lib, "Rf", SIZES["det.Rf"], "det.fs", "det.env"),
            mos(lib, "Mhn", "nmos", SIZES["det.Mhn"], "det.env", "det.smp_p", "det.hold"),
            mos(lib, "Mhp", "pmos", SIZES["det.Mhp"], "det.env", "det.smp_n", "det.hold"),
            mos(lib, "Mdn", "nmos", SIZES["det.Mdn"], "det.hold", "det.smp_n", "det.hold"),
            mos(lib, "Mdp", "pmos", SIZES["det.Mdp"], "det.hold", "det.smp_p", "det.hold"), ptap(lib),
            cap(lib, "Ck", SIZES["det.Ck"], "det.smp_n", "det.hold")]
    caps = [cap(lib, "C1", SIZES["det.C1"], "det.fs", "vss"),
            cap(lib, "Cenv", SIZES["det.Cenv"], "det.env", "vss"),
            cap(lib, "Chold", SIZES["det.Chold"], "det.hold", "vss")]
    return [row, caps]


def comparator(lib):
    inp, inn = "det.env", "det.hold"
    row = [ptap(lib)]
    row += [resistor(lib, "Rsw", SIZES["cmp.Rsw"], "swap", "cmp.swd"),
            cap(lib, "Csw", SIZES["cmp.Csw"], "cmp.swd", "vss"), ptap(lib)]
    row += inverter(lib, "Is1", SIZES["cmp.Is"], "cmp.swd", "cmp.sw_n")
    row += inverter(lib, "Is2", SIZES["cmp.Is"], "cmp.sw_n", "cmp.sw_p")
    row += inverter(lib, "Ic1", SIZES["cmp.Ic1"], "cmp_en", "cmp.clk_n")
    row += inverter(lib, "Ic2", SIZES["cmp.Ic2"], "cmp.clk_n", "cmp.clk")
    row += [ptap(lib)]

    # The swap gates sit beside the preamplifier, so that ina and inb stay short. Every swap
    # shares their charge with hold, while the long tracks carry env and hold themselves.
    latch = [ptap(lib)]
    for label, a, b, on, off in (("Ta", inp, "cmp.ina", "cmp.sw_n", "cmp.sw_p"),
                                 ("Tb", inn, "cmp.inb", "cmp.sw_n", "cmp.sw_p"),
                                 ("Tc", inp, "cmp.inb", "cmp.sw_p", "cmp.sw_n"),
                                 ("Td", inn, "cmp.ina", "cmp.sw_p", "cmp.sw_n")):
        latch += [mos(lib, label + ".n", "nmos", SIZES["cmp.Tn"], a, on, b),
                  mos(lib, label + ".p", "pmos", SIZES["cmp.Tp"], a, off, b)]
        if label == "Tb":
            latch.append(ptap(lib))

    # preamplifier: its pair in halves A B B A between shorted dummies
    latch += [ptap(lib), resistor(lib, "Rla", SIZES["cmp.Rl"], "vdd", "cmp.inb_g"),
              resistor(lib, "Rlb", SIZES["cmp.Rl"], "vdd", "cmp.ina_g"),
              resistor(lib, "Rb", SIZES["cmp.Rb"], "vdd", "cmp.pb"), ptap(lib),
              mos(lib, "Mb", "nmos", SIZES["cmp.Mb"], "cmp.pb", "cmp.pb", "cmp.pe"),
              mos(lib, "Mbe", "nmos", SIZES["cmp.Mbe"], "cmp.pe", "det_en", "vss"), ptap(lib),
              mos(lib, "Mpt", "nmos", SIZES["cmp.Mpt"], "cmp.pt", "cmp.pb", "vss"), ptap(lib)]
    quarter = dict(SIZES["cmp.Mpre"], ng=SIZES["cmp.Mpre"]["ng"] // 2, w=SIZES["cmp.Mpre"]["w"] / 2)
    latch.append(mos(lib, "Mpdum", "nmos", quarter, "vss", "vss", "vss"))
    # a tap between the inner halves keeps the wide halves within 20 um of a tie (LU.b)
    for label, drain, gate in (("Mpa", "cmp.inb_g", "cmp.ina"), ("Mpb", "cmp.ina_g", "cmp.inb")):
        latch.append(mos(lib, label, "nmos", quarter, drain, gate, "cmp.pt"))
    latch.append(ptap(lib))
    for label, drain, gate in (("Mpb", "cmp.ina_g", "cmp.inb"), ("Mpa", "cmp.inb_g", "cmp.ina")):
        latch.append(mos(lib, label, "nmos", quarter, drain, gate, "cmp.pt"))
    latch += [mos(lib, "Mpdum", "nmos", quarter, "vss", "vss", "vss"), ptap(lib),
              cap(lib, "Cpa", SIZES["cmp.Cp"], "cmp.ina_g", "vss"),
              cap(lib, "Cpb", SIZES["cmp.Cp"], "cmp.inb_g", "vss")]

    # input pair: halves in A B B A between shorted dummies
    half = dict(SIZES["cmp.Min"], ng=SIZES["cmp.Min"]["ng"] // 2, w=SIZES["cmp.Min"]["w"] / 2)
    latch += [ptap(lib),
              mos(lib, "Mtail", "nmos", SIZES["cmp.Mtail"], "cmp.tl", "cmp.clk", "vss"),
              mos(lib, "Mdum", "nmos", half, "vss", "vss", "vss")]
    for label, drain, gate in (("Min1", "cmp.xa", "cmp.ina_g"), ("Min2", "cmp.xb", "cmp.inb_g"),
                               ("Min2", "cmp.xb", "cmp.inb_g"), ("Min1", "cmp.xa", "cmp.ina_g")):
        latch.append(mos(lib, label, "nmos", half, drain, gate, "cmp.tl"))
    latch += [mos(lib, "Mdum", "nmos", half, "vss", "vss", "vss"), ptap(lib),
              mos(lib, "Mn1", "nmos", SIZES["cmp.Mn"], "cmp.outa", "cmp.outb", "cmp.xa"),
              mos(lib, "Mn2", "nmos", SIZES["cmp.Mn"], "cmp.outb", "cmp.outa", "cmp.xb"), ptap(lib),
              mos(lib, "Mp1", "pmos", SIZES["cmp.Mp"], "cmp.outa", "cmp.outb", "vdd"),
              mos(lib, "Mp2", "pmos", SIZES["cmp.Mp"], "cmp.outb", "cmp.outa", "vdd")]
    for index, node in enumerate(("cmp.outa", "cmp.outb", "cmp.xa", "cmp.xb")):
        latch.append(mos(lib, f"Mr{index + 1}", "pmos", SIZES["cmp.Mr"], node, "cmp.clk", "vdd"))
    latch += [ptap(lib)]
    latch += inverter(lib, "Ia", SIZES["cmp.Isr"], "cmp.outa", "cmp.sa")
    latch += inverter(lib, "Ib", SIZES["cmp.Isr"], "cmp.outb", "cmp.sb")
    for label, a, b, y, mid in (("Rs", "cmp.sb", "cmp.qbi", "cmp.qi", "cmp.mid_s"),
                                ("Rr", "cmp.sa", "cmp.qi", "cmp.qbi", "cmp.mid_r")):
        latch += [ptap(lib),
                  mos(lib, label + ".n1", "nmos", SIZES["cmp.Norn"], y, a, "vss"),
                  mos(lib, label + ".n2", "nmos", SIZES["cmp.Norn"], y, b, "vss"),
                  mos(lib, label + ".p1", "pmos", SIZES["cmp.Norp"], mid, a, "vdd"),
                  mos(lib, label + ".p2", "pmos", SIZES["cmp.Norp"], y, b, mid)]
    latch += [ptap(lib)]
    latch += inverter(lib, "Iq1", SIZES["cmp.Iq1"], "cmp.qi", "cmp.qn")
    latch += inverter(lib, "Iq2", SIZES["cmp.Iq2"], "cmp.qn", "q")
    latch += inverter(lib, "Iqd", SIZES["cmp.Iq1"], "cmp.qbi", "cmp.qdn")
    latch += [ptap(lib)]
    return [row, latch]


def decoupling(lib):
    caps = [cap(lib, "Cdec", SIZES["stage.Cdec"], "vdd", "vss") for _ in range(SIZES["stage.Cdec"]["copies"])]
    caps += [cap(lib, "Cdamp", SIZES["stage.Cdamp"], "damp", "vss") for _ in range(SIZES["stage.Cdamp"]["copies"])]
    return [caps[index:index + 8] for index in range(0, len(caps), 8)]


def mirror(lib):
    # The two 7 um diodes side by side, so that the copy that feeds the detector tail's mirror
    # tracks the stage diode; the 14 to 1 PMOS pair in one row of equal 4 um fingers, the copy at
    # the end nearest the tail's diode.
    row = [ptap(lib),
           mos(lib, "Md", "nmos", SIZES["bias.Md"], "iref", "iref", "vss"),
           mos(lib, "Mc", "nmos", SIZES["bias.Mc"], "bias.pd", "iref", "vss"), ptap(lib),
           mos(lib, "Mp1", "pmos", SIZES["bias.Mp1"], "bias.pd", "bias.pd", "vdd"),
           mos(lib, "Mp2", "pmos", SIZES["bias.Mp2"], "bias.td", "bias.pd", "vdd"), ptap(lib),
           mos(lib, "Mdt", "nmos", SIZES["bias.Mdt"], "bias.td", "bias.td", "vss"), ptap(lib),
           resistor(lib, "Rf", SIZES["bias.Rf"], "iref", "vb"),
           resistor(lib, "Rfd", SIZES["bias.Rfd"], "bias.td", "vbd")]
    caps = [cap(lib, "Cf", SIZES["bias.Cf"], "vb", "vss"),
            cap(lib, "Cfd", SIZES["bias.Cfd"], "vbd", "vss")]
    return [row, caps]


# PLACEMENT AND ROUTING
GAP = 1.2
TRACK_SPACE = 0.6

# RF nets, the bank's switch nodes and the compared levels keep a wider space to their
# neighbours in the channel
# The compared levels lie in mirror order, so that each input of a pair has the same kind of
# neighbour as the other, and the tracks of a pair run over the span of both. In name order the
# preamplifier's drains differed by 6 fF to vss, and the offset bench read +3.7 mV at tt with
# nominal devices, -2.8 mV in mirror order.
COMPARED_ORDER = ["det.env", "cmp.ina", "cmp.ina_g", "cmp.inb_g", "cmp.inb", "det.hold"]
COMPARED = set(COMPARED_ORDER)
MATCHED = [("cmp.ina", "cmp.inb"), ("cmp.ina_g", "cmp.inb_g"), ("cmp.xa", "cmp.xb"), ("cmp.outa", "cmp.outb")]
QUIET = {"d", "rf", "out", "stage.g", "det.gf"} | COMPARED
QUIET |= {f"bank.n{bit}" for bit in range(5)}
QUIET_SPACE = 2.0
SPINE_SPACE = 3.0
SPINE_PITCH = 3.0


def spine_rank(net):
    # the switch nodes first, because their wiring weakens the small bits
    for rank, prefix in enumerate(("bank.n", "bank.g", "s", "stage.")):
        if net.startswith(prefix):
            return rank, net
    if net in COMPARED:
        return 6, net
    return (5 if net in ("vdd", "vss") else 4), net


def route(rows):
    shapes = Shapes()
    tracks = {}  # net -> list of (y, width, (left, right))
    bars = {}  # y -> right end of a tank bar on TopMetal2
    landings = {}  # net -> (x, y) of the other RF nets on TopMetal2
    labels = []
    row_y = 0.0
    for row in rows:
        x = 0.0
        placed = []
        for part in row:
            origin = x - part.box[0]
            placed.append((part, origin))
            x = origin + part.box[2] + GAP
        # parts hang from the top of the row, so that their stubs stay short
        ceiling = row_y + max(part.box[3] - part.box[1] for part, _ in placed)
        pins = []
        for part, origin in placed:
            base = ceiling - part.box[3]
            for layer, x0, y0, x1, y1 in part.shapes.rects:
                shapes.rect(layer, x0 + origin, y0 + base, x1 + origin, y1 + base)
            for name, dx, dy, rotation in part.shapes.refs:
                shapes.refs.append((name, origin + dx, base + dy, rotation))
            for px, py, net, width in part.pins:
                pins.append((px + origin, py + base, net, width))
            for px, py, net in part.top_pins:
                if net == "d":
                    level = round(py + base, 3)
                    bars[level] = max(bars.get(level, TRUNK_X), px + origin + TOP_WIDTH / 2)
                else:
                    landings[net] = (px + origin, py + base)

        # channel above the row: one Metal3 track a net
        y = ceiling + 1.0
        # The compared levels take the far tracks of a channel, side by side, so that no clock or
        # control track runs beside one input and not the other. With cmp.clk beside cmp.ina, 2.4 fF
        # of coupling offset the comparator by more than 25 mV on the extracted core.
        nets = sorted({net for _, _, net, _ in pins},
                      key=lambda net: (net not in FIRST, net in COMPARED,
                                       COMPARED_ORDER.index(net) if net in COMPARED else 0,
                                       -width_of(net), net))
        lane = {}
        for net in nets:
            width = width_of(net)
            if net in QUIET and net != nets[0]:
                y += QUIET_SPACE - TRACK_SPACE
            lane[net] = y + width / 2
            y += width + (QUIET_SPACE if net in QUIET else TRACK_SPACE)
        for px, py, net, width in pins:
            ty, tw = lane[net], width_of(net)
            shapes.rect(METAL[2], px - width / 2, py, px + width / 2, ty + tw / 2 + 0.1)
            shapes.vias(2, px - width / 2, ty - tw / 2, px + width / 2, ty + tw / 2)
        ends = {}
        for px, _, net, width in pins:
            left, right = ends.get(net, (1e9, -1e9))
            ends[net] = (min(left, px - width / 2 - 0.1), max(right, px + width / 2 + 0.1))
        for first, second in MATCHED:
            if first in ends and second in ends:
                span = (min(ends[first][0], ends[second][0]), max(ends[first][1], ends[second][1]))
                ends[first] = ends[second] = span
        for net in nets:
            left, right = ends[net]
            tracks.setdefault(net, []).append((lane[net], width_of(net), (left, max(right, left + 1.0))))
        row_y = y + 2.0

    # RETURNS
    half = TOP_WIDTH / 2
    vss = tracks["vss"]

    def ground(x, y0, y1):
        """A vss return on TopMetal2 at x from y0 to y1, with a stack down onto each vss track that it
        crosses. If it crosses none, it runs on to the nearest. A track that stops short is lengthened."""
        crossed = [index for index, (y, width, _) in enumerate(vss) if y0 <= y - width / 2 and y + width / 2 <= y1]
        if not crossed:
            gaps = [max(y - width / 2 - y1, y0 - y - width / 2) for y, width, _ in vss]
            crossed = [gaps.index(min(gaps))]
        for index in crossed:
            y, width, (left, right) = vss[index]
            vss[index] = (y, width, (left, max(right, x + half)))
            shapes.stack(3, 7, x, y, TOP_WIDTH)
            y0, y1 = min(y0, y - width / 2), max(y1, y + width / 2)
        shapes.rect(METAL[7], x - half, y0, x + half, y1)

    # TANK NODE
    # TopMetal2 bars over the rows, tracks climb to them at the trunk; a cell without the tank
    # node (the bias mirror) has none
    rungs = list(bars.items())
    trunks = {}
    for y, width, (_, end) in tracks.pop("d", []):
        shapes.rect(METAL[3], TRUNK_X - 0.5, y - width / 2, end, y + width / 2)
        shapes.rect(METAL[3], TRUNK_X - 0.5, y - 0.5, TRUNK_X + 0.5, y + 0.5)
        shapes.vias(3, TRUNK_X - 0.5, y - width / 2, TRUNK_X + 0.5, y + width / 2)
        for level in (4, 5, 6):
            shapes.rect(METAL[level], TRUNK_X - 1.0, y - 1.0, TRUNK_X + 1.0, y + 1.0)
        shapes.vias(4, TRUNK_X - 0.5, y - 0.5, TRUNK_X + 0.5, y + 0.5)
        shapes.rect(VIA[5], TRUNK_X - 0.21, y - 0.21, TRUNK_X + 0.21, y + 0.21)
        shapes.rect(VIA[6], TRUNK_X - 0.45, y - 0.45, TRUNK_X + 0.45, y + 0.45)
        rungs.append((y, TRUNK_X + half))
    for y, end in rungs:
        shapes.rect(METAL[7], TRUNK_X - half, y - half, end + 1.0, y + half)
    if rungs:
        bottom = min(y for y, _ in rungs) - half
        top = max(y for y, _ in rungs) + half
        shapes.rect(METAL[7], TRUNK_X - half, bottom, TRUNK_X + half, top)
        # the port sits at the top end, where the returns leave the trunk open to the level above
        trunks["d"] = (TRUNK_X, top - half)

    # a return above each bar, tied at its right end
    for y, end in bars.items():
        low = y + half + RETURN_GAP
        shapes.rect(METAL[7], TRUNK_X + half + RETURN_GAP, low, end + 1.0, low + TOP_WIDTH)
        ground(end, low, low + TOP_WIDTH)

    # OTHER RF NETS
    # The port is the landing, with the return on its left. The track of s over M1 is strapped up
    # to TopMetal2 and joined to the landing by a line, and the return turns along the strap.
    for net, (x, y) in sorted(landings.items()):
        return_x = x - half - RETURN_GAP - half
        line = [y - half, y + half]
        back = [y - half, y + half]
        for ty, tw, (start, end) in tracks.pop(net, []):
            shapes.rect(METAL[3], start, ty - tw / 2, end, ty + tw / 2)
            shapes.vias(3, start, ty - tw / 2, end, ty + tw / 2)
            shapes.rect(METAL[4], start, ty - half, end, ty + half)
            shapes.column(4, 7, start, ty - half, end, ty + half)
            shapes.rect(METAL[7], min(start, x - half), ty - half, max(end, x + half), ty + half)
            toward = 1 if y > ty else -1
            turn = ty + toward * (half + RETURN_GAP)
            shapes.rect(METAL[7], start, turn, return_x + half, turn + toward * TOP_WIDTH)
            line += [ty - half, ty + half]
            back.append(turn)
        shapes.rect(METAL[7], x - half, min(line), x + half, max(line))
        ground(return_x, min(back), max(back))
        labels.append((x, y, net, 7))

    # spines on Metal4 at the left, joined to each track of their net; nets whose rows do
    # not overlap share a column, so that every spine stays close to the rows
    spines = {}
    columns = []
    for net in sorted(tracks, key=spine_rank):
        levels = tracks[net]
        if len(levels) == 1:
            y, w, (start, end) = levels[0]
            shapes.rect(METAL[3], start, y - w / 2, end, y + w / 2)
            continue
        width = width_of(net)
        low = min(y - w / 2 for y, w, _ in levels) - 0.1
        high = max([y + w / 2 for y, w, _ in levels] + [low + 1.0]) + 0.1
        for index, taken in enumerate(columns + [[]]):
            if net in COMPARED:
                # outermost columns of their own, beside each other and the supplies only
                index = len(columns)
                break
            if all(high + SPINE_SPACE < start or end + SPINE_SPACE < low for start, end in taken):
                break
        if index == len(columns):
            columns.append([])
        columns[index].append((low, high))
        spine_x = TRUNK_X - 5.0 - index * SPINE_PITCH
        spines[net] = spine_x
        shapes.rect(METAL[4], spine_x - width / 2, low, spine_x + width / 2, high)
        for y, w, (_, end) in levels:
            shapes.rect(METAL[3], spine_x - width / 2 - 0.1, y - w / 2, end, y + w / 2)
            shapes.vias(3, spine_x - width / 2, y - w / 2, spine_x + width / 2, y + w / 2)

    # the trunk's return on its left, tied at both ends to the vss spine
    if rungs:
        return_x = TRUNK_X - half - RETURN_GAP - half
        shapes.rect(METAL[7], return_x - half, bottom, return_x + half, top)
        for y in (bottom + half, top - half):
            shapes.rect(METAL[7], spines["vss"] - half, y - half, return_x, y + half)
            shapes.stack(4, 7, spines["vss"], y, TOP_WIDTH)
    return shapes, spines, tracks, trunks, labels


# the drawn cells: rows from the bottom up, and the ports labelled in the top cell
CELLS = {
    "lna_core": (lambda lib: bank(lib) + stage(lib)[::-1] + detector(lib) + comparator(lib) + decoupling(lib),
                 PORTS),
    "bias_mirror": (mirror, MIRROR_PORTS),
}


def draw(name, output):
    lib = Library(name)
    folder = output.parent
    folder.mkdir(parents=True, exist_ok=True)
    circuit, ports = CELLS[name]

    # placing can ask for PCells that only the first PCells' geometry reveals (taps beside
    # tall devices), so the list is built again until it stops growing
    for _ in range(4):
        rows = circuit(lib)
        if set(lib.wanted) <= set(lib.cells):
            break
        lib.build(folder)
    else:
        sys.exit(f"draw_core: PCells not built: {sorted(set(lib.wanted) - set(lib.cells))}")
    shapes, spines, tracks, trunks, labels = route(rows)

    out = gdstk.Library("osarel", unit=1e-6, precision=1e-9)
    top = gdstk.Cell(name)
    used = {name for name, *_ in shapes.refs}
    for cell in lib.gds.cells:
        if cell.name in used:
            out.add(cell)
    for name, x, y, rotation in shapes.refs:
        top.add(gdstk.Reference(lib.cells[name], (x, y), rotation=math.radians(rotation)))
    for (layer, datatype), x0, y0, x1, y1 in shapes.rects:
        top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))

    # port labels: on the landing, the trunk, the spine or the one track
    for net in ports:
        width = 0.2
        found = [(x, y, metal) for x, y, name, metal in labels if name == net]
        if found:
            x, y, level = found[0]
        elif net in trunks:
            (x, y), level = trunks[net], 7
        elif net in spines:
            x, y, level = spines[net], tracks[net][0][0], 4
        else:
            y, _, (start, end) = tracks[net][0]
            x, level = (start + end) / 2, 3
        top.add(gdstk.rectangle((x - width / 2, y - width / 2), (x + width / 2, y + width / 2),
                                layer=PIN[level][0], datatype=PIN[level][1]))
        top.add(gdstk.Label(net, (x, y), layer=TEXT[level][0], texttype=TEXT[level][1]))
    out.add(top)
    out.write_gds(str(output))


if __name__ == "__main__":
    for cell in sys.argv[1:] or CELLS:
        if cell not in CELLS:
            sys.exit(f"draw_core: no cell {cell}; the cells are {', '.join(CELLS)}")
        draw(cell, ROOT / f"build/gds/{cell}.gds")
