#!/usr/bin/env python3
import argparse
import functools
import json
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

MU0 = 4e-7 * math.pi
EPS0 = 8.8541878128e-12
FREQUENCY = 2.44e9
TNOM = 27.0
SILICON_PERMITTIVITY = 11.9

# tc1 is not in the ITF, values from the SG13G2 process specification
TEMPERATURE_COEFFICIENT = {"TopMetal2": 3.8e-3, "TopMetal1": 3.7e-3}

CORNERS = {"tt": (1.0, 27.0), "ss_hot": (1.318, 85.0)}  # coil_rs, temperature
PORT_ORDER = ("lg", "ls", "ld")
ITF_PATH = "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf"
RULES_PATH = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

REQUIRED_KEYS = ("name", "turns", "width", "spacing", "outer", "metal", "x", "y", "orientation")
OPTIONAL_KEYS = ("underpass", "underpass_width")
SUBSTRATE_KEYS = ("resistivity_ohm_cm",)


class CoilError(Exception):
    pass


# KIT DATA

@dataclass
class Layer:
    kind: str
    name: str
    thickness: float  # um
    permittivity: float = 1.0
    sheet_resistance: float = 0.0  # ohm/sq


@dataclass
class Conductor:
    name: str
    bottom: float  # um above substrate
    thickness: float
    sheet_resistance: float
    oxide_path: float  # sum of t/er from the bottom face down to substrate, um


@dataclass
class Stack:
    conductors: dict
    dielectric_above: dict  # conductor name -> permittivity of the dielectric it is embedded in
    via_resistance: dict  # via name -> ohm per cut


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CoilError("PDK_ROOT is not set, the metal stack and layout rules are read from the kit")
    return Path(root)


def read_stack(path):
    if not path.is_file():
        raise CoilError(f"metal stack file not found: {path}")
    layers = []
    vias = {}
    pattern = re.compile(r"^(DIELECTRIC|CONDUCTOR|VIA)\s+(\S+)\s*\{(.*)\}\s*$")
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("$") or line.startswith("TECHNOLOGY"):
            continue
        match = pattern.match(line)
        if not match:
            raise CoilError(f"{path}:{number}: cannot parse '{line}'")
        kind, name, body = match.groups()
        values = dict(re.findall(r"(\w+)\s*=\s*(\S+)", body))
        try:
            if kind == "VIA":
                vias[name] = float(values["RPV"])
            elif kind == "DIELECTRIC":
                layers.append(Layer(kind, name, float(values["THICKNESS"]), float(values["ER"])))
            else:
                layers.append(Layer(kind, name, float(values["THICKNESS"]),
                                    sheet_resistance=float(values.get("RPSQ", "0"))))
        except (KeyError, ValueError) as error:
            raise CoilError(f"{path}:{number}: bad or missing field {error} in '{line}'") from None

    # ITF convention: a conductor sits at the bottom of the dielectric listed just above it,
    # so only dielectric thicknesses add up to heights
    conductors = {}
    dielectric_above = {}
    for index, layer in enumerate(layers):
        if layer.kind != "CONDUCTOR":
            continue
        below = [other for other in layers[index + 1:] if other.kind == "DIELECTRIC"]
        above = [other for other in layers[:index] if other.kind == "DIELECTRIC"]
        if not below or not above:
            raise CoilError(f"{path}: conductor {layer.name} has no dielectric around it")
        conductors[layer.name] = Conductor(
            layer.name,
            bottom=sum(other.thickness for other in below),
            thickness=layer.thickness,
            sheet_resistance=layer.sheet_resistance,
            oxide_path=sum(other.thickness / other.permittivity for other in below))
        dielectric_above[layer.name] = above[-1].permittivity
    for name in ("TopMetal2", "TopMetal1"):
        if name not in conductors:
            raise CoilError(f"{path}: no CONDUCTOR {name}")
    if "TopVia2" not in vias:
        raise CoilError(f"{path}: no VIA TopVia2")
    return Stack(conductors, dielectric_above, vias)


def read_rules(path):
    if not path.is_file():
        raise CoilError(f"layout rule file not found: {path}")
    try:
        rules = json.loads(path.read_text())["drc_rules"]
        return {key: float(rules[key]) for key in ("TM2_a", "TM2_b", "TM1_a", "TV2_a", "TV2_b", "TV2_c")}
    except (KeyError, ValueError, json.JSONDecodeError) as error:
        raise CoilError(f"{path}: cannot read TopMetal rules ({error})") from None


# GEOMETRY

@dataclass
class Segment:
    coil: str
    section: int
    axis: int  # 0 along x, 1 along y
    sign: int  # current direction along the axis
    low: float  # interval along the axis, m
    high: float
    offset: float  # other in-plane coordinate, m
    height: float  # centre height, m
    width: float
    thickness: float
    metal: str

    @property
    def length(self):
        return self.high - self.low


@dataclass
class Coil:
    name: str
    turns: int
    width: float  # um
    spacing: float
    outer: float
    x: float
    y: float
    orientation: int
    underpass_width: float
    footprint: tuple = ()
    segments: list = field(default_factory=list)
    crossings: int = 0


def check_number(coil, key, value, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CoilError(f"coil '{coil}': '{key}' must be a number, got {value!r}")
    if positive and not value > 0:
        raise CoilError(f"coil '{coil}': '{key}' must be positive, got {value}")
    return float(value)


def parse_coil(entry, rules):
    label = entry.get("name", "?") if isinstance(entry, dict) else "?"
    if not isinstance(entry, dict):
        raise CoilError("every [[coil]] entry must be a table")
    for key in REQUIRED_KEYS:
        if key not in entry:
            raise CoilError(f"coil '{label}': missing key '{key}'")
    for key in entry:
        if key not in REQUIRED_KEYS + OPTIONAL_KEYS:
            raise CoilError(f"coil '{label}': unknown key '{key}'")

    name = entry["name"]
    if name not in PORT_ORDER:
        raise CoilError(f"coil '{name}': name must be one of {', '.join(PORT_ORDER)}")
    turns = entry["turns"]
    if isinstance(turns, bool) or not isinstance(turns, int) or turns < 1:
        raise CoilError(f"coil '{name}': 'turns' must be a whole number of at least 1, got {turns!r}")
    width = check_number(name, "width", entry["width"])
    spacing = check_number(name, "spacing", entry["spacing"])
    outer = check_number(name, "outer", entry["outer"])
    x = check_number(name, "x", entry["x"], positive=False)
    y = check_number(name, "y", entry["y"], positive=False)

    if entry["metal"] != "TopMetal2":
        raise CoilError(f"coil '{name}': metal must be TopMetal2, got {entry['metal']!r}")
    if width < rules["TM2_a"]:
        raise CoilError(f"coil '{name}': width {width} um is under the TopMetal2 minimum of {rules['TM2_a']} um")
    if spacing < rules["TM2_b"]:
        raise CoilError(f"coil '{name}': spacing {spacing} um is under the TopMetal2 minimum of {rules['TM2_b']} um")
    if isinstance(entry["orientation"], bool) or entry["orientation"] not in (0, 90, 180, 270):
        raise CoilError(f"coil '{name}': orientation must be 0, 90, 180 or 270, got {entry['orientation']!r}")

    underpass = entry.get("underpass")
    underpass_width = check_number(name, "underpass_width", entry.get("underpass_width", width))
    if turns > 1:
        if underpass != "TopMetal1":
            raise CoilError(f"coil '{name}': {turns} turns need underpass = \"TopMetal1\"")
        if underpass_width < rules["TM1_a"]:
            raise CoilError(f"coil '{name}': underpass width {underpass_width} um is under the "
                            f"TopMetal1 minimum of {rules['TM1_a']} um")
    elif underpass is not None:
        raise CoilError(f"coil '{name}': a single turn has no underpass")

    inner = outer - 2 * turns * width - 2 * (turns - 1) * spacing
    if inner < 2 * width:
        raise CoilError(f"coil '{name}': {turns} turns of {width} um at {spacing} um spacing do not fit "
                        f"in {outer} um (inner opening {inner:.1f} um, at least {2 * width:.1f} um needed)")
    return Coil(name, turns, width, spacing, outer, x, y, int(entry["orientation"]), underpass_width)


def rotate(point, orientation):
    x, y = point
    for _ in range(orientation // 90):
        x, y = -y, x
    return x, y


def build_segments(coil, stack):
    pitch = coil.width + coil.spacing
    half = (coil.outer - coil.width) / 2
    top2 = stack.conductors["TopMetal2"]
    top1 = stack.conductors["TopMetal1"]

    # square spiral inward, lengths a, a, a, a-p, a-p, a-2p, a-2p, ...
    directions = ((1, 0), (0, 1), (-1, 0), (0, -1))
    paths = []
    point = (-half, -half)
    for index in range(4 * coil.turns):
        length = 2 * half - (index - 1) // 2 * pitch if index >= 2 else 2 * half
        step = directions[index % 4]
        end = (point[0] + step[0] * length, point[1] + step[1] * length)
        paths.append((point, end, index // 4, coil.width, top2))
        point = end

    # underpass from the inner end straight out past the outer edge
    if coil.turns > 1:
        end = (point[0], -half - pitch)
        paths.append((point, end, coil.turns - 1, coil.underpass_width, top1))
        coil.crossings = coil.turns

    extent = half + coil.width / 2 + (pitch if coil.turns > 1 else 0)
    coil.footprint = (coil.x - extent, coil.y - extent, coil.x + extent, coil.y + extent)

    for start, end, section, width, metal in paths:
        start = rotate(start, coil.orientation)
        end = rotate(end, coil.orientation)
        start = (start[0] + coil.x, start[1] + coil.y)
        end = (end[0] + coil.x, end[1] + coil.y)
        axis = 0 if abs(end[1] - start[1]) < 1e-9 else 1
        sign = 1 if end[axis] > start[axis] else -1
        coil.segments.append(Segment(
            coil.name, section, axis, sign,
            low=min(start[axis], end[axis]) * 1e-6,
            high=max(start[axis], end[axis]) * 1e-6,
            offset=start[1 - axis] * 1e-6,
            height=(metal.bottom + metal.thickness / 2) * 1e-6,
            width=width * 1e-6,
            thickness=metal.thickness * 1e-6,
            metal=metal.name))


def check_overlap(coils, rules):
    clearance = rules["TM2_b"]
    for index, first in enumerate(coils):
        for second in coils[index + 1:]:
            a, b = first.footprint, second.footprint
            apart = (a[2] + clearance <= b[0] or b[2] + clearance <= a[0]
                     or a[3] + clearance <= b[1] or b[3] + clearance <= a[1])
            if not apart:
                raise CoilError(f"coils '{first.name}' and '{second.name}' overlap "
                                f"(footprints {a} and {b} um, {clearance} um clearance)")


# PARTIAL INDUCTANCE
# Greenhouse and Grover as in Table I of "Systematic Analysis and Modeling of Integrated
# Inductors and Transformers in RF IC Design"

def bar_self(length, width, thickness):
    # Greenhouse, 0.50049 comes from the rectangle GMD of 0.2235 (w + t)
    total = width + thickness
    return MU0 * length / (2 * math.pi) * (math.log(2 * length / total) + 0.50049 + total / (3 * length))


def rectangle_field(x, y, width, thickness):
    # double integral of u / (u^2 + v^2) over the rectangle, times J / 2 pi gives B / mu0
    def primitive(u, v):
        return 0.5 * v * np.log(u * u + v * v) - v + u * np.arctan(v / u)

    return (primitive(x + width / 2, y + thickness / 2) - primitive(x - width / 2, y + thickness / 2)
            - primitive(x + width / 2, y - thickness / 2) + primitive(x - width / 2, y - thickness / 2))


@functools.lru_cache(maxsize=None)
def internal_inductance(width, thickness):
    # Field energy inside the bar at uniform current, per length, as in "DC Internal Inductance
    # for a Conductor of Rectangular Cross Section" (Holloway and Kuester). It is the part of the
    # Greenhouse self term that current crowding can remove. Gauss nodes are used because they
    # stay off the edges, where the primitive divides by zero.
    nodes, weights = np.polynomial.legendre.leggauss(32)
    x = np.repeat(nodes * width / 2, len(nodes))
    y = np.tile(nodes * thickness / 2, len(nodes))
    weight = np.outer(weights * width / 2, weights * thickness / 2).ravel()
    across = rectangle_field(x, y, width, thickness)
    along = rectangle_field(y, x, thickness, width)
    return MU0 * float(weight @ (across ** 2 + along ** 2)) / (2 * math.pi * width * thickness) ** 2


def filament_mutual(first_low, first_high, second_low, second_high, distance):
    def primitive(z):
        return z * math.asinh(z / distance) - math.hypot(z, distance)

    return MU0 / (4 * math.pi) * (primitive(first_high - second_low) - primitive(first_low - second_low)
                                  - primitive(first_high - second_high) + primitive(first_low - second_high))


def bar_gmd(distance, width):
    # Greenhouse series for two equal coplanar bars, only needed when they are close
    ratio = distance / width
    if ratio < 1:
        return distance
    series = sum(1 / (order * ratio ** power) for order, power in
                 ((12, 2), (60, 4), (168, 6), (360, 8), (660, 10)))
    return distance * math.exp(-series)


def segment_mutual(first, second):
    if first.axis != second.axis:
        return 0.0
    lateral = abs(first.offset - second.offset)
    vertical = abs(first.height - second.height)
    if vertical < 1e-12:
        distance = bar_gmd(lateral, (first.width + second.width) / 2)
    else:
        distance = math.hypot(lateral, vertical)
    distance = max(distance, 0.2235 * (first.width + first.thickness))
    return first.sign * second.sign * filament_mutual(first.low, first.high, second.low, second.high, distance)


def section_matrix(sections):
    segments = [(index, segment) for index, (_, members) in enumerate(sections) for segment in members]
    matrix = np.zeros((len(sections), len(sections)))
    for position, (row, first) in enumerate(segments):
        matrix[row, row] += bar_self(first.length, first.width, first.thickness)
        for column, second in segments[position + 1:]:
            mutual = segment_mutual(first, second)
            matrix[row, column] += mutual
            matrix[column, row] += mutual
    return matrix


# RESISTANCE AND SKIN EFFECT

def skin_ratio(metal, frequency):
    # Yue and Wong: R(f) / Rdc = (t / delta) / (1 - exp(-t / delta))
    resistivity = metal.sheet_resistance * metal.thickness * 1e-6
    depth = math.sqrt(resistivity / (math.pi * frequency * MU0))
    ratio = metal.thickness * 1e-6 / depth
    return ratio / (1 - math.exp(-ratio))


def fit_ladder(dc, dc_skin, frequency, metals):
    # R1 || (R2 + L2) has R(f) = Rdc + (R1 - Rdc) u^2 / (1 + u^2) with u = w L2 / (R1 + R2).
    # R1, R2 and L2 are solved so the ladder matches the skin resistance at f0 and 2 f0 exactly.
    def skin(at):
        return (dc - dc_skin + sum(part * skin_ratio(metal, at) for metal, part in metals)) / dc

    first = skin(frequency) - 1
    second = skin(2 * frequency) - 1
    quotient = second / first
    if not 1 < quotient < 4:
        raise CoilError(f"skin ladder fit failed (ratio {quotient:.3f})")
    u_squared = (4 - quotient) / (4 * (quotient - 1))
    high = dc * (1 + first * (1 + u_squared) / u_squared)
    shunt = high * dc / (high - dc)
    inductance = math.sqrt(u_squared) * (high + shunt) / (2 * math.pi * frequency)
    return high, shunt, inductance


# NETWORK

@dataclass
class Element:
    kind: str
    name: str
    first: str
    second: str
    value: float
    tc1: float = 0.0
    metal: bool = True  # scaled by coil_rs and tc1


@dataclass
class Network:
    elements: list = field(default_factory=list)
    couplings: list = field(default_factory=list)  # (name, first inductor, second inductor, k)
    inductance: dict = field(default_factory=dict)  # coil pair -> summed partial inductance, H


def build_network(coils, stack, substrate, rules):
    sections = []
    for coil in coils:
        for section in range(coil.turns):
            sections.append(((coil.name, section), [s for s in coil.segments if s.section == section]))
    matrix = section_matrix(sections)
    position = {key: index for index, (key, _) in enumerate(sections)}

    try:
        np.linalg.cholesky(matrix)
    except np.linalg.LinAlgError:
        raise CoilError("partial inductance matrix is not positive definite") from None

    network = Network()
    for first in PORT_ORDER:
        for second in PORT_ORDER:
            rows = [i for i, ((coil, _), _) in enumerate(sections) if coil == first]
            columns = [i for i, ((coil, _), _) in enumerate(sections) if coil == second]
            network.inductance[first, second] = float(matrix[np.ix_(rows, columns)].sum())

    via_side = rules["TV2_a"]
    via_space = rules["TV2_b"]
    via_margin = rules["TV2_c"]
    resistivity = substrate["resistivity_ohm_cm"] * 1e-2
    reduced = matrix.copy()

    for coil in coils:
        # Rsub is the spreading resistance rho / 4a of a disc with the coil's footprint area on a
        # half-space, shared among the nodes by metal area. Csub uses the same geometry, so
        # Rsub Csub equals rho eps of silicon.
        radius = (coil.footprint[2] - coil.footprint[0]) * 1e-6 / math.sqrt(math.pi)
        total_area = sum(segment.length * segment.width for segment in coil.segments)
        node_area = [0.0] * (coil.turns + 1)
        node_oxide = [0.0] * (coil.turns + 1)
        shared = []

        def node(index):
            if index == 0:
                return f"{coil.name}_a"
            if index == coil.turns:
                return f"{coil.name}_b"
            return f"{coil.name}_n{index}"

        for section in range(coil.turns):
            members = [s for s in coil.segments if s.section == section]
            label = f"{coil.name}{section + 1}"
            dc = 0.0
            metals = []
            weighted_tc = 0.0
            area = 0.0
            oxide = 0.0
            for segment in members:
                metal = stack.conductors[segment.metal]
                part = metal.sheet_resistance * segment.length / segment.width
                dc += part
                metals.append((metal, part))
                weighted_tc += part * TEMPERATURE_COEFFICIENT[segment.metal]
                area += segment.length * segment.width
                oxide += EPS0 * segment.length * segment.width / (metal.oxide_path * 1e-6)
            dc_skin = dc

            # two TopVia2 arrays on the underpass, no skin effect in them
            if any(segment.metal == "TopMetal1" for segment in members):
                side = min(coil.width, coil.underpass_width) - 2 * via_margin
                count = max(1, int((side + via_space) // (via_side + via_space))) ** 2
                via = 2 * stack.via_resistance["TopVia2"] / count
                dc += via
                weighted_tc += via * TEMPERATURE_COEFFICIENT["TopMetal2"]

            high, shunt, ladder = fit_ladder(dc, dc_skin, FREQUENCY, metals)
            tc1 = weighted_tc / dc
            index = position[coil.name, section]
            middle = f"{coil.name}_m{section + 1}"
            inner = f"{coil.name}_r{section + 1}"

            # The ladder's low-frequency inductance must come off the main inductors, or the coil
            # reads high at DC. Only the bar's internal inductance is part of the self term, so no
            # more than that comes off the self term.
            low_frequency = ladder * (high / (high + shunt)) ** 2
            internal = sum(internal_inductance(s.width, s.thickness) * s.length for s in members)
            internal = min(internal, low_frequency)
            reduced[index, index] -= internal
            shared.append(low_frequency - internal)
            network.elements += [
                Element("L", f"L{label}", node(section), middle, 0.0),
                Element("R", f"R{label}a", middle, node(section + 1), high, tc1),
                Element("R", f"R{label}b", middle, inner, shunt, tc1),
                Element("L", f"L{label}s", inner, node(section + 1), ladder),
            ]
            for end in (section, section + 1):
                node_area[end] += area / 2
                node_oxide[end] += oxide / 2

        for index in range(coil.turns + 1):
            tap = f"{coil.name}_s{index}"
            share = node_area[index] / total_area
            network.elements += [
                Element("C", f"C{coil.name}ox{index}", node(index), tap, node_oxide[index]),
                Element("R", f"R{coil.name}sub{index}", tap, "sub", resistivity / (4 * radius * share),
                        metal=False),
                Element("C", f"C{coil.name}sub{index}", tap, "sub",
                        EPS0 * SILICON_PERMITTIVITY * 4 * radius * share),
            ]

        # The rest is the coil's own field, which crowding pushes out of the metal of every turn.
        # It comes off the coil's block as one rank-one term, which keeps the block's sum. Taken off
        # the self terms, it would also come off the modes in which neighbouring turns carry
        # opposite currents, and tight narrow spirals would lose positive definiteness.
        rows = [position[coil.name, section] for section in range(coil.turns)]
        excess = np.array(shared)
        if excess.sum() > 0:
            reduced[np.ix_(rows, rows)] -= np.outer(excess, excess) / excess.sum()

        # underpass crossings couple the inner end to the turns above it
        if coil.crossings:
            top2 = stack.conductors["TopMetal2"]
            top1 = stack.conductors["TopMetal1"]
            gap = top2.bottom - (top1.bottom + top1.thickness)
            overlap = coil.crossings * coil.width * coil.underpass_width * 1e-12
            network.elements.append(Element("C", f"C{coil.name}up", node(0), node(coil.turns),
                                            EPS0 * stack.dielectric_above["TopMetal1"] * overlap / (gap * 1e-6)))

    # MAIN INDUCTORS AND COUPLINGS
    names = [f"L{coil}{section + 1}" for (coil, section), _ in sections]
    main = np.diag(reduced).copy()
    if np.min(main) <= 0:
        raise CoilError(f"section {names[int(np.argmin(main))]} has no inductance left after its skin ladder")
    try:
        np.linalg.cholesky(reduced)
    except np.linalg.LinAlgError:
        raise CoilError("inductance matrix without the skin ladders is not positive definite") from None
    diagonal = np.sqrt(main)
    coupling = reduced / np.outer(diagonal, diagonal)
    off = coupling - np.diag(np.diag(coupling))
    if np.max(np.abs(off)) >= 1:
        raise CoilError(f"coupling factor {np.max(np.abs(off)):.4f} is not below 1")

    value = dict(zip(names, main))
    for element in network.elements:
        if element.kind == "L" and element.name in value:
            element.value = float(value[element.name])
    for row in range(len(sections)):
        for column in range(row + 1, len(sections)):
            network.couplings.append((f"K{names[row][1:]}_{names[column][1:]}",
                                      names[row], names[column], float(coupling[row, column])))
    return network


def write_netlist(network, source, path):
    try:
        source = source.resolve().relative_to(Path(__file__).resolve().parent.parent)
    except ValueError:
        pass
    lines = [f"* Generated by tools/coilgen.py from {source}, do not edit",
             "* One section a turn: coupled L, then Ra || (Rb + Ls) fitted to the skin resistance",
             "* at DC, 2.44 GHz and 4.88 GHz. The coupled L is the partial inductance less the ladders'",
             "* low-frequency inductance, the bar's internal inductance off each self term and the rest",
             "* off its coil's block. Oxide C and substrate R || C on every section node.",
             ".subckt coils lg_a lg_b ls_a ls_b ld_a ld_b sub"]
    for element in network.elements:
        if element.kind == "R" and element.metal:
            lines.append(f"{element.name} {element.first} {element.second} "
                         f"{{{element.value:.9g}*coil_rs}} tc1={element.tc1:.6g}")
        else:
            lines.append(f"{element.name} {element.first} {element.second} {element.value:.9g}")
    for name, first, second, value in network.couplings:
        lines.append(f"{name} {first} {second} {value:.9g}")
    lines.append(".ends coils")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


# NODAL SOLUTION

def nodal_matrices(network, coil_rs, temperature):
    # b ends and sub grounded, a ends open
    grounded = {"0", "sub"} | {f"{name}_b" for name in PORT_ORDER}
    nodes = {}
    for element in network.elements:
        for name in (element.first, element.second):
            if name not in grounded and name not in nodes:
                nodes[name] = len(nodes)
    inductors = [element for element in network.elements if element.kind == "L"]
    branch = {element.name: len(nodes) + index for index, element in enumerate(inductors)}
    size = len(nodes) + len(inductors)
    static = np.zeros((size, size))
    dynamic = np.zeros((size, size))

    def stamp(matrix, first, second, value):
        a = nodes.get(first)
        b = nodes.get(second)
        if a is not None:
            matrix[a, a] += value
        if b is not None:
            matrix[b, b] += value
        if a is not None and b is not None:
            matrix[a, b] -= value
            matrix[b, a] -= value

    for element in network.elements:
        if element.kind == "R":
            value = element.value
            if element.metal:
                value *= coil_rs * (1 + element.tc1 * (temperature - TNOM))
            stamp(static, element.first, element.second, 1 / value)
        elif element.kind == "C":
            stamp(dynamic, element.first, element.second, element.value)
        else:
            row = branch[element.name]
            a = nodes.get(element.first)
            b = nodes.get(element.second)
            if a is not None:
                static[a, row] += 1
                static[row, a] += 1
            if b is not None:
                static[b, row] -= 1
                static[row, b] -= 1
            dynamic[row, row] -= element.value

    values = {element.name: element.value for element in inductors}
    for _, first, second, k in network.couplings:
        mutual = k * math.sqrt(values[first] * values[second])
        dynamic[branch[first], branch[second]] -= mutual
        dynamic[branch[second], branch[first]] -= mutual
    return nodes, static, dynamic  # static + j omega dynamic at omega


def port_impedance(network, coil, coil_rs, temperature, frequency=FREQUENCY):
    # 1 A into the a end of the driven coil
    nodes, static, dynamic = nodal_matrices(network, coil_rs, temperature)
    port = nodes[f"{coil}_a"]
    source = np.zeros(len(static), dtype=complex)
    source[port] = 1.0
    return complex(np.linalg.solve(static + 2j * math.pi * frequency * dynamic, source)[port])


def solve_port(network, coil, coil_rs, temperature, frequency=FREQUENCY):
    impedance = port_impedance(network, coil, coil_rs, temperature, frequency)
    return impedance.imag / (2 * math.pi * frequency), impedance.imag / impedance.real


# MAIN

def load(config_path):
    if not config_path.is_file():
        raise CoilError(f"coil geometry file not found: {config_path}")
    try:
        config = tomllib.loads(config_path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CoilError(f"{config_path}: {error}") from None

    for key in config:
        if key not in ("substrate", "coil"):
            raise CoilError(f"{config_path}: unknown table or key '{key}'")
    substrate = config.get("substrate")
    if not isinstance(substrate, dict):
        raise CoilError(f"{config_path}: missing [substrate] table")
    for key in substrate:
        if key not in SUBSTRATE_KEYS:
            raise CoilError(f"[substrate]: unknown key '{key}'")
    for key in SUBSTRATE_KEYS:
        if key not in substrate:
            raise CoilError(f"[substrate]: missing key '{key}'")
        check_number("substrate", key, substrate[key])
    entries = config.get("coil")
    if not isinstance(entries, list):
        raise CoilError(f"{config_path}: no [[coil]] entries")
    return substrate, entries


def generate(config_path, output_path):
    substrate, entries = load(config_path)
    root = pdk_root()
    stack = read_stack(root / ITF_PATH)
    rules = read_rules(root / RULES_PATH)

    coils = [parse_coil(entry, rules) for entry in entries]
    found = sorted(coil.name for coil in coils)
    if found != sorted(PORT_ORDER):
        raise CoilError(f"{config_path}: need exactly one coil each of {', '.join(PORT_ORDER)}, got {found}")
    for coil in coils:
        build_segments(coil, stack)
    check_overlap(coils, rules)

    network = build_network(coils, stack, substrate, rules)
    write_netlist(network, config_path, output_path)
    return network


def report(network):
    lines = ["coil  corner   L_nH      Q      L_partial_nH"]
    for coil in PORT_ORDER:
        for corner, (coil_rs, temperature) in CORNERS.items():
            inductance, quality = solve_port(network, coil, coil_rs, temperature)
            lines.append(f"{coil:<5} {corner:<7} {inductance * 1e9:8.4f} {quality:8.3f}"
                         f" {network.inductance[coil, coil] * 1e9:10.4f}")
    for first, second in (("lg", "ld"), ("ls", "ld"), ("lg", "ls")):
        mutual = network.inductance[first, second]
        k = mutual / math.sqrt(network.inductance[first, first] * network.inductance[second, second])
        lines.append(f"k({first},{second}) = {k:+.5f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Lumped coil models from geometry")
    parser.add_argument("config", type=Path)
    parser.add_argument("-o", "--output", type=Path, default=Path("build/coils/coils.sp"))
    arguments = parser.parse_args(argv)
    try:
        network = generate(arguments.config, arguments.output)
        print(report(network))
    except (CoilError, OSError) as error:
        print(f"coilgen: error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
