import io
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "tools" / "layout_rules.py"

sys.path.insert(0, str(ROOT / "tools"))
import layout_rules  # noqa: E402

FIGURES = ("lub_violations", "space_m1_wide", "space_mx_wide", "space_m1_wide10", "space_mx_wide10",
           "space_tm2_wide")


# HELPERS

def write_gds(path, shapes, top="lna_core", base=True, others=()):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for name in others:
        layout.create_cell(name)

    # A pMOS island and a Metal1 stub far from every case, so the layout has the layers that
    # the script requires and no N+ outside a well.
    if base:
        shapes = [("NWell.drawing", (-100, -100, -96, -96)), ("Activ.drawing", (-99, -99, -97, -97)),
                  ("pSD.drawing", (-99.5, -99.5, -96.5, -96.5)), ("Metal1.drawing", (-99, -95, -98.5, -94.5))] + list(shapes)
    for name, box in shapes:
        index = layout.layer(*layout_rules.LAYERS[name])
        cell.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def figures_of(text):
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (-?\d+)", line.strip())
        if match:
            found[match.group(1)] = int(match.group(2))
    return found


def measure(tmp_path, shapes, **options):
    path = write_gds(tmp_path / "case.gds", shapes, **options)
    out = io.StringIO()
    returned = layout_rules.measure(path, out=out)
    printed = figures_of(out.getvalue())
    assert printed == returned
    assert tuple(printed) == FIGURES
    return printed


def run_tool(*arguments):
    return subprocess.run([sys.executable, str(TOOL), *map(str, arguments)], capture_output=True, text=True,
                          cwd=ROOT, timeout=120)


def mirrored(shapes, axis=0.5):
    return [(name, (2 * axis - right, bottom, 2 * axis - left, top)) for name, (left, bottom, right, top) in shapes]


def reordered(shapes, order):
    return list(reversed(shapes)) if order == "reversed" else shapes


def tie(x=0.0, y=0.0):
    return [("Activ.drawing", (x, y, x + 1, y + 1)), ("pSD.drawing", (x - 0.2, y - 0.2, x + 1.2, y + 1.2))]


def nplus(x, y=0.0, width=1.0):
    return [("Activ.drawing", (x, y, x + width, y + 1))]


def pair(layer, wide, narrow, gap, run, start=0.0, length=5.0):
    return [(layer, (0, 0, length, wide)), (layer, (start, wide + gap, start + run, wide + gap + narrow))]


# LU.B

@pytest.mark.parametrize("side", ["right", "left"])
@pytest.mark.parametrize("order", ["written", "reversed"])
@pytest.mark.parametrize("distance, expected", [(19.0, 0), (21.0, 1)])
def test_lub_distance(tmp_path, side, order, distance, expected):
    shapes = tie() + nplus(distance)  # far edge of the N+ area at the distance from the tie's edge
    if side == "left":
        shapes = mirrored(shapes)
    figures = measure(tmp_path, reordered(shapes, order))
    assert figures["lub_violations"] == expected


@pytest.mark.parametrize("offset, expected", [(13.5, 0), (14.5, 1)])
def test_lub_diagonal_is_euclidean(tmp_path, offset, expected):
    # Far corner 13.5 um (19.1 um) or 14.5 um (20.5 um) from the tie's corner on each axis
    shapes = tie() + [("Activ.drawing", (offset, offset, offset + 1, offset + 1))]
    assert measure(tmp_path, shapes)["lub_violations"] == expected


def test_lub_counts_only_the_far_part(tmp_path):
    out = io.StringIO()
    path = write_gds(tmp_path / "long.gds", tie() + nplus(5, width=20))
    assert layout_rules.measure(path, out=out)["lub_violations"] == 1
    location = [line for line in out.getvalue().splitlines() if line.startswith("LU.b:")]
    assert len(location) == 1
    assert "(21.000, 0.000) to (25.000, 1.000)" in location[0]


def test_lub_nplus_inside_nwell_is_not_counted(tmp_path):
    shapes = tie() + nplus(21) + [("NWell.drawing", (20, -1, 23, 2))]
    assert measure(tmp_path, shapes)["lub_violations"] == 0


def test_lub_two_far_areas_count_twice(tmp_path):
    shapes = tie() + nplus(21) + nplus(-22)
    assert measure(tmp_path, shapes)["lub_violations"] == 2


def test_lub_pplus_in_nwell_is_no_tie(tmp_path):
    near_ntap = [("Activ.drawing", (15, 0, 16, 1)), ("pSD.drawing", (14.8, -0.2, 16.2, 1.2)),
                 ("NWell.drawing", (14, -1, 17, 2))]
    shapes = tie() + near_ntap + nplus(21)
    assert measure(tmp_path, shapes)["lub_violations"] == 1


@pytest.mark.parametrize("inner, expected", [(38.0, 0), (42.0, 1)])
def test_lub_inside_a_tie_ring(tmp_path, inner, expected):
    # An N+ square of 1 um in the middle of a 1 um wide ring, its centre 19 or 21 um from the ring
    half = inner / 2
    ring = [(-half - 1, -half - 1, half + 1, -half), (-half - 1, half, half + 1, half + 1),
            (-half - 1, -half, -half, half), (half, -half, half + 1, half)]
    shapes = [("Activ.drawing", box) for box in ring]
    shapes += [("pSD.drawing", (left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)) for left, bottom, right, top in ring]
    shapes += nplus(-0.5, -0.5)
    assert measure(tmp_path, shapes)["lub_violations"] == expected


def test_lub_no_tie_at_all(tmp_path):
    assert measure(tmp_path, nplus(0))["lub_violations"] == 1


def test_lub_no_nmos_is_zero(tmp_path):
    assert measure(tmp_path, [])["lub_violations"] == 0


# METAL1

@pytest.mark.parametrize("order", ["written", "reversed"])
@pytest.mark.parametrize("flip", [False, True])
@pytest.mark.parametrize("gap, expected", [(0.21, 1), (0.23, 0)])
def test_m1_wide_space(tmp_path, order, flip, gap, expected):
    shapes = pair("Metal1.drawing", 0.5, 0.16, gap, 2.0, start=1.0)
    if flip:
        shapes = [(name, (left, -top, right, -bottom)) for name, (left, bottom, right, top) in shapes]
    figures = measure(tmp_path, reordered(shapes, order))
    assert figures["space_m1_wide"] == expected
    assert figures["space_mx_wide"] == 0


@pytest.mark.parametrize("wide", [0.16, 0.30])
def test_m1_narrow_pair_is_not_counted(tmp_path, wide):
    shapes = pair("Metal1.drawing", wide, 0.16, 0.21, 5.0)
    assert measure(tmp_path, shapes)["space_m1_wide"] == 0


def test_m1_short_run_is_not_counted(tmp_path):
    shapes = pair("Metal1.drawing", 0.5, 0.16, 0.21, 0.5, start=1.0)
    assert measure(tmp_path, shapes)["space_m1_wide"] == 0


@pytest.mark.parametrize("run, expected", [(1.0, 0), (1.01, 1)])
def test_m1_run_must_exceed_1um(tmp_path, run, expected):
    shapes = pair("Metal1.drawing", 0.5, 0.16, 0.21, run, start=1.0)
    assert measure(tmp_path, shapes)["space_m1_wide"] == expected


def test_m1_run_is_the_overlap(tmp_path):
    # The neighbour is 2 um long but overlaps the wide line by 0.8 um only
    shapes = pair("Metal1.drawing", 0.5, 0.16, 0.21, 2.0, start=4.2)
    assert measure(tmp_path, shapes)["space_m1_wide"] == 0


def test_m1_two_wide_lines_count_once(tmp_path):
    shapes = pair("Metal1.drawing", 0.5, 0.5, 0.21, 5.0)
    assert measure(tmp_path, shapes)["space_m1_wide"] == 1


def test_m1_vertical_lines(tmp_path):
    shapes = [(name, (bottom, left, top, right)) for name, (left, bottom, right, top)
              in pair("Metal1.drawing", 0.5, 0.16, 0.21, 2.0, start=1.0)]
    assert measure(tmp_path, shapes)["space_m1_wide"] == 1


def test_m1_both_sides_count_twice(tmp_path):
    shapes = pair("Metal1.drawing", 0.5, 0.16, 0.21, 2.0, start=1.0)
    shapes.append(("Metal1.drawing", (1.0, -0.37, 3.0, -0.21)))
    assert measure(tmp_path, shapes)["space_m1_wide"] == 2


def test_m1_notch_between_wide_arms(tmp_path):
    shapes = [("Metal1.drawing", (0, 0, 5, 0.5)), ("Metal1.drawing", (0, 0.71, 5, 1.21)),
              ("Metal1.drawing", (4.5, 0, 5, 1.21))]
    assert measure(tmp_path, shapes)["space_m1_wide"] == 1


# METAL2 TO METAL5

@pytest.mark.parametrize("layer", ["Metal2.drawing", "Metal3.drawing", "Metal4.drawing", "Metal5.drawing"])
@pytest.mark.parametrize("gap, run, expected", [(0.23, 2.0, 1), (0.25, 2.0, 0), (0.23, 0.5, 0)])
def test_mx_wide_space(tmp_path, layer, gap, run, expected):
    shapes = pair(layer, 0.5, 0.2, gap, run, start=1.0)
    figures = measure(tmp_path, shapes)
    assert figures["space_mx_wide"] == expected
    assert figures["space_m1_wide"] == 0


@pytest.mark.parametrize("order", ["written", "reversed"])
def test_mx_wide_space_both_orders(tmp_path, order):
    shapes = pair("Metal3.drawing", 0.5, 0.2, 0.23, 2.0, start=1.0) + \
        [("Metal3.drawing", (0, 10, 5, 10.2)), ("Metal3.drawing", (1, 10.43, 3, 10.93))]
    assert measure(tmp_path, reordered(shapes, order))["space_mx_wide"] == 2


def test_mx_line_of_039_is_not_wide(tmp_path):
    shapes = pair("Metal2.drawing", 0.39, 0.2, 0.23, 5.0)
    assert measure(tmp_path, shapes)["space_mx_wide"] == 0


def test_mx_wide_space_on_two_layers_adds_up(tmp_path):
    shapes = pair("Metal2.drawing", 0.5, 0.2, 0.23, 2.0) + pair("Metal5.drawing", 0.5, 0.2, 0.23, 2.0)
    assert measure(tmp_path, shapes)["space_mx_wide"] == 2


# WIDER THAN 10 UM

@pytest.mark.parametrize("layer, figure", [("Metal1.drawing", "space_m1_wide10"), ("Metal4.drawing", "space_mx_wide10")])
@pytest.mark.parametrize("gap, expected", [(0.59, 1), (0.61, 0)])
def test_wide10_space(tmp_path, layer, figure, gap, expected):
    shapes = pair(layer, 12.0, 12.0, gap, 12.0, length=12.0)
    figures = measure(tmp_path, shapes)
    assert figures[figure] == expected
    assert figures["space_m1_wide"] == 0 and figures["space_mx_wide"] == 0


@pytest.mark.parametrize("width, run", [(12.0, 9.0), (9.0, 12.0)])
def test_wide10_needs_width_and_run(tmp_path, width, run):
    shapes = pair("Metal2.drawing", width, 0.5, 0.59, run, length=12.0)
    assert measure(tmp_path, shapes)["space_mx_wide10"] == 0


# TOPMETAL2

@pytest.mark.parametrize("gap, run, expected", [(4.9, 60.0, 1), (5.1, 60.0, 0), (4.9, 40.0, 0)])
def test_tm2_wide_space(tmp_path, gap, run, expected):
    shapes = pair("TopMetal2.drawing", 6.0, 2.0, gap, run, length=60.0)
    assert measure(tmp_path, shapes)["space_tm2_wide"] == expected


@pytest.mark.parametrize("order", ["written", "reversed"])
def test_tm2_wide_line_either_side(tmp_path, order):
    shapes = [("TopMetal2.drawing", (0, 0, 60, 2)), ("TopMetal2.drawing", (0, 6.9, 60, 12.9))]
    assert measure(tmp_path, reordered(shapes, order))["space_tm2_wide"] == 1


def test_tm2_line_of_5um_is_not_wide(tmp_path):
    shapes = pair("TopMetal2.drawing", 5.0, 2.0, 4.9, 60.0, length=60.0)
    assert measure(tmp_path, shapes)["space_tm2_wide"] == 0


# PROBE OF THE KIT'S DECK

def probe_shapes():
    metal1 = [(0, 0, 5, 0.5), (0, 0.71, 5, 1.21), (0, 10, 5, 10.5), (1, 10.71, 3, 10.87)]
    topmetal2 = [(0, 30, 60, 36), (0, 40.9, 60, 46.9)]
    nplus_areas = [(115.5, 15.5, 116.5, 16.5), (206, 0, 226, 1), (322, 0, 323, 1)]
    shapes = [("Metal1.drawing", box) for box in metal1] + [("TopMetal2.drawing", box) for box in topmetal2]
    for x in (100, 200, 300):
        shapes += tie(x)
    return shapes + [("Activ.drawing", box) for box in nplus_areas]


def test_probe_layout(tmp_path):
    # Six cases, of which the kit's deck flags the wide and narrow Metal1 pair and the two
    # N+ squares only
    figures = measure(tmp_path, probe_shapes(), base=False)
    assert figures["lub_violations"] == 3
    assert figures["space_m1_wide"] == 2
    assert figures["space_tm2_wide"] == 1
    assert figures["space_mx_wide"] == figures["space_m1_wide10"] == figures["space_mx_wide10"] == 0


# COMMAND LINE

def test_clean_layout_prints_every_figure(tmp_path):
    path = write_gds(tmp_path / "clean.gds", tie() + nplus(10))
    result = run_tool(path)
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout) == dict.fromkeys(FIGURES, 0)


def test_violations_are_figures_not_errors(tmp_path):
    path = write_gds(tmp_path / "dirty.gds", tie() + nplus(21) + pair("Metal1.drawing", 0.5, 0.16, 0.2, 2.0))
    result = run_tool(path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["lub_violations"] == 1 and figures["space_m1_wide"] == 1


def test_missing_file_fails(tmp_path):
    result = run_tool(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert figures_of(result.stdout) == {}
    assert "no such file" in result.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 20)
    result = run_tool(path)
    assert result.returncode != 0
    assert figures_of(result.stdout) == {}


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    result = run_tool(path)
    assert result.returncode != 0
    assert figures_of(result.stdout) == {}


def test_missing_top_cell_fails(tmp_path):
    path = write_gds(tmp_path / "other.gds", tie(), top="other")
    result = run_tool(path, "--top", "lna_core")
    assert result.returncode != 0
    assert figures_of(result.stdout) == {}
    assert "no top cell lna_core" in result.stderr


def test_named_top_cell_is_used(tmp_path):
    path = write_gds(tmp_path / "named.gds", tie() + nplus(21))
    result = run_tool(path, "--top", "lna_core")
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["lub_violations"] == 1


def test_two_top_cells_need_a_name(tmp_path):
    path = write_gds(tmp_path / "two.gds", tie(), others=["spare"])
    result = run_tool(path)
    assert result.returncode != 0
    assert figures_of(result.stdout) == {}


@pytest.mark.parametrize("dropped", ["Activ.drawing", "Metal1.drawing"])
def test_missing_layer_fails(tmp_path, dropped):
    shapes = [(name, box) for name, box in tie() + [("Metal1.drawing", (0, 0, 1, 1))] if name != dropped]
    path = write_gds(tmp_path / "layers.gds", shapes, base=False)
    result = run_tool(path)
    assert result.returncode != 0
    assert figures_of(result.stdout) == {}
    assert dropped in result.stderr


def test_hierarchy_is_flattened(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lna_core")
    child = layout.create_cell("device")
    for name, box in tie() + [("Metal1.drawing", (0, 3, 1, 4))]:
        top.shapes(layout.layer(*layout_rules.LAYERS[name])).insert(db.DBox(*box))
    child.shapes(layout.layer(*layout_rules.LAYERS["Activ.drawing"])).insert(db.DBox(0, 0, 1, 1))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(30, 0))))
    path = tmp_path / "hierarchy.gds"
    layout.write(str(path))
    assert layout_rules.measure(path, out=io.StringIO())["lub_violations"] == 1


@pytest.mark.parametrize("text, passes", [
    (".subckt lna_core rfin rfout vdd vss\nm1 d g s b sg13_lv_nmos\n.ends\n", True),
    (".SUBCKT LNA_CORE rfin rfout vdd vss\n.ENDS\n", True),
    (".subckt lna_stage rfin d s vdd vss\n.ends\n* .subckt lna_core\n", False),
    ("", False),
])
def test_netlist_must_define_the_top_cell(tmp_path, text, passes):
    netlist = tmp_path / "core.spice"
    netlist.write_text(text)
    result = run_tool(write_gds(tmp_path / "core.gds", tie()), "--netlist", netlist)
    assert (result.returncode == 0) == passes, result.stderr
    assert (figures_of(result.stdout) != {}) == passes


def test_missing_netlist_fails(tmp_path):
    result = run_tool(write_gds(tmp_path / "core.gds", tie()), "--netlist", tmp_path / "absent.spice")
    assert result.returncode != 0
    assert figures_of(result.stdout) == {}


# KIT LAYER MAP

def test_layer_numbers_match_the_kit():
    import os
    lyp = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    assert lyp.is_file(), f"{lyp} not found (check PDK_ROOT)"
    kit = dict(re.findall(r"<name>([^<]+)</name>\s*<source>(\d+/\d+)", lyp.read_text()))
    for name, (layer, datatype) in layout_rules.LAYERS.items():
        assert kit.get(name) == f"{layer}/{datatype}", name


# SEVERAL LAYOUTS

def test_several_layouts_sum_their_figures(tmp_path):
    near = write_gds(tmp_path / "near.gds", tie() + nplus(5))
    far = write_gds(tmp_path / "far.gds", tie() + nplus(30))
    result = run_tool(near, far, far)
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["lub_violations"] == 2
    assert result.stdout.count("lub_violations = ") == 1


def test_several_layouts_fail_on_a_missing_one(tmp_path):
    near = write_gds(tmp_path / "near.gds", tie() + nplus(5))
    result = run_tool(near, tmp_path / "absent.gds")
    assert result.returncode != 0
    assert figures_of(result.stdout) == {}


def test_several_layouts_each_need_their_cell_in_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt lna_core a b\n.ends\n")
    core = write_gds(tmp_path / "core.gds", tie(), top="lna_core")
    mirror = write_gds(tmp_path / "mirror.gds", tie(), top="bias_mirror")
    assert run_tool(core, "--netlist", netlist).returncode == 0
    result = run_tool(core, mirror, "--netlist", netlist)
    assert result.returncode != 0
    assert "bias_mirror" in result.stderr
