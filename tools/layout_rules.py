#!/usr/bin/env python3
import argparse
import io
import math
import sys
from pathlib import Path

import klayout.db as db

# KIT LAYERS
# Numbers from the kit's layer map (sg13g2.lyp), under the kit's own names.
LAYERS = {
    "Activ.drawing": (1, 0),
    "pSD.drawing": (14, 0),
    "nSD.block": (7, 21),
    "NWell.drawing": (31, 0),
    "PWell.block": (46, 21),
    "DigiSub.drawing": (60, 0),
    "Metal1.drawing": (8, 0),
    "Metal2.drawing": (10, 0),
    "Metal3.drawing": (30, 0),
    "Metal4.drawing": (50, 0),
    "Metal5.drawing": (67, 0),
    "TopMetal2.drawing": (134, 0),
}
REQUIRED = ("Activ.drawing", "Metal1.drawing")  # a drawn core always has both

# RULES
TIE_DISTANCE_UM = 20.0  # LU.b
DISC_VERTICES = 256
LOWER_METALS = ("Metal2.drawing", "Metal3.drawing", "Metal4.drawing", "Metal5.drawing")

# figure, layers, wider than (um), run above (um), least space (um)
WIDE_RULES = (
    ("space_m1_wide", ("Metal1.drawing",), 0.3, 1.0, 0.22),
    ("space_mx_wide", LOWER_METALS, 0.39, 1.0, 0.24),
    ("space_m1_wide10", ("Metal1.drawing",), 10.0, 10.0, 0.6),
    ("space_mx_wide10", LOWER_METALS, 10.0, 10.0, 0.6),
    ("space_tm2_wide", ("TopMetal2.drawing",), 5.0, 50.0, 5.0),
)


class LayoutError(Exception):
    pass


# INPUT

def load(path, top_name=None):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable ({error})") from None

    tops = [cell.name for cell in layout.top_cells()]
    if top_name is None:
        if len(tops) != 1:
            raise LayoutError(f"{path}: {len(tops)} top cells ({', '.join(tops)}), name one with --top")
        top_name = tops[0]
    elif top_name not in tops:
        raise LayoutError(f"{path}: no top cell {top_name} (top cells: {', '.join(tops) or 'none'})")
    return layout, layout.cell(top_name)


def regions(layout, top):
    shapes = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        shapes[name] = region.merged()
    missing = [name for name in REQUIRED if shapes[name].is_empty()]
    if missing:
        raise LayoutError(f"cell {top.name} has no shapes on {', '.join(missing)}, so it cannot be judged")
    return shapes


def to_dbu(layout, microns):
    return round(microns / layout.dbu)


# LU.B

def far_nplus(layout, top, shapes):
    # Derivations follow the kit's deck. PWell is the extent less PWell.block, NWell and the
    # 1 nm rim of DigiSub, and a tie is pSD Activ in PWell with or without a contact.
    chip = db.Region(top.bbox())
    digisub = shapes["DigiSub.drawing"]
    digisub_rim = digisub - digisub.sized(-to_dbu(layout, 0.001))
    pwell = chip - shapes["PWell.block"] - shapes["NWell.drawing"] - digisub_rim

    activ = shapes["Activ.drawing"]
    nplus = (activ - (shapes["pSD.drawing"] + shapes["nSD.block"])) & pwell
    ties = (activ & shapes["pSD.drawing"]) & pwell

    # The kit's deck flags only N+ shapes with no part near a tie, and grows the ties by
    # octagons. We test every point against a disc inscribed in the 20 um circle, which is
    # exact on the axes and at most 2 nm strict on the diagonals.
    radius = to_dbu(layout, TIE_DISTANCE_UM)
    disc = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / DISC_VERTICES)),
                                round(radius * math.sin(2 * math.pi * k / DISC_VERTICES)))
                       for k in range(DISC_VERTICES)])
    reach = ties.minkowski_sum(disc).merged()
    return (nplus - reach).merged()


# WIDE-LINE SPACE

def wide_space(layout, metal, width_um, run_um, space_um):
    # A wide line is what survives an opening by half the width, so a line exactly as wide as
    # the limit is not wide. The run is the length over which the two facing edges project onto
    # each other, and it must exceed the limit by at least one database unit, as in the kit's deck.
    # Shielding is off because every wide part lies on its own metal and its coincident edges
    # would otherwise hide a wide neighbour.
    half = to_dbu(layout, width_um / 2)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return db.Region()
    pairs = metal.separation_check(wide, to_dbu(layout, space_um), False, db.Metrics.Projection,
                                   None, to_dbu(layout, run_um) + 1, None, False)

    # Each gap between two wide lines is found from both sides. Merge the markers so that
    # every place counts once.
    return pairs.polygons(1).merged()


# NETLIST

def check_netlist(path, top_name):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such netlist")
    names = set()
    for line in path.read_text(errors="replace").splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            names.add(fields[1].lower())
    if top_name.lower() not in names:
        raise LayoutError(f"{path}: no subcircuit {top_name}, so the layout is not the cell under sign-off")


# REPORT

def box_text(layout, box):
    dbox = box.to_dtype(layout.dbu)
    return f"({dbox.left:.3f}, {dbox.bottom:.3f}) to ({dbox.right:.3f}, {dbox.top:.3f}) um"


def measure(path, top_name=None, out=sys.stdout, netlist=None):
    layout, top = load(path, top_name)
    if netlist is not None:
        check_netlist(netlist, top.name)
    shapes = regions(layout, top)
    figures = {}

    far = far_nplus(layout, top, shapes)
    for polygon in far.each():
        print(f"LU.b: N+ beyond {TIE_DISTANCE_UM:g} um of a substrate tie at {box_text(layout, polygon.bbox())}", file=out)
    figures["lub_violations"] = far.count()

    for figure, names, width_um, run_um, space_um in WIDE_RULES:
        count = 0
        for name in names:
            markers = wide_space(layout, shapes[name], width_um, run_um, space_um)
            for polygon in markers.each():
                print(f"{figure}: {name.split('.')[0]} below {space_um:g} um beside a line wider than "
                      f"{width_um:g} um at {box_text(layout, polygon.bbox().enlarged(-1, -1))}", file=out)
            count += markers.count()
        figures[figure] = count

    for figure, value in figures.items():
        print(f"{figure} = {value}", file=out)
    return figures


def measure_all(paths, top_name=None, out=sys.stdout, netlist=None):
    """Judges each layout on its own and prints one line a figure, summed over the layouts."""
    if len(paths) == 1:
        return measure(paths[0], top_name, out, netlist)
    total = {}
    for path in paths:
        own = io.StringIO()
        figures = measure(path, top_name, own, netlist)
        for line in own.getvalue().splitlines():
            if line.split(" = ")[0] not in figures:
                print(f"{path}: {line}", file=out)
        for figure, value in figures.items():
            print(f"{path}: {figure} {value}", file=out)
            total[figure] = total.get(figure, 0) + value
    for figure, value in total.items():
        print(f"{figure} = {value}", file=out)
    return total


def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-line spacing of drawn SG13G2 layouts")
    parser.add_argument("gds", nargs="+", help="layouts, each judged on its own; the last figures printed are their sums")
    parser.add_argument("--top", help="top cell (default: the only top cell of each layout)")
    parser.add_argument("--netlist", help="SPICE netlist that must define each top cell as a subcircuit")
    arguments = parser.parse_args()
    try:
        measure_all(arguments.gds, arguments.top, netlist=arguments.netlist)
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
