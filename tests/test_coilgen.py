import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

# OpenBLAS on one thread. Spread over every core of a loaded machine, the small solves and
# eigenvalues of the tight-spiral tests ran many times slower.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402
import pytest  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "tools" / "coilgen.py"
CONFIG = ROOT / "coils" / "coils.toml"
CASES = ROOT / "tests" / "cases"
WORK = ROOT / "build" / "coil_work"
MU0 = 4e-7 * math.pi
FREQUENCY = 2.44e9

sys.path.insert(0, str(ROOT / "tools"))
import coilgen  # noqa: E402


# HELPERS

def run_tool(config, output, environment=None):
    return subprocess.run([sys.executable, str(TOOL), str(config), "-o", str(output)],
                          capture_output=True, text=True, env=environment, cwd=ROOT, timeout=120)


def parse_report(text):
    figures = {}
    couplings = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 5 and fields[0] in ("lg", "ls", "ld"):
            figures[fields[0], fields[1]] = (float(fields[2]) * 1e-9, float(fields[3]))
        match = re.match(r"k\((\w+),(\w+)\) = ([-+0-9.eE]+)$", line.strip())
        if match:
            couplings[match.group(1), match.group(2)] = float(match.group(3))
    return figures, couplings


@pytest.fixture(scope="module")
def generated():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    WORK.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix="generated_", dir=WORK))
    netlist = folder / "coils.sp"
    result = run_tool(CONFIG, netlist)
    assert result.returncode == 0, result.stderr
    figures, couplings = parse_report(result.stdout)
    assert len(figures) == 6, result.stdout
    assert len(couplings) == 3, result.stdout
    yield netlist, figures, couplings
    shutil.rmtree(folder)


# FILAMENT MUTUAL INDUCTANCE

def grover_equal(length, distance):
    # l (ln(l/d + sqrt(1 + l^2/d^2)) - sqrt(1 + d^2/l^2) + d/l), multiplied out so l = 0 is allowed
    ratio = length / distance
    return MU0 / (2 * math.pi) * (length * math.log(ratio + math.sqrt(1 + ratio ** 2))
                                  - math.sqrt(length ** 2 + distance ** 2) + distance)


def grover_offset(first, second, gap, distance):
    # second filament starts gap after the end of the first, on a parallel line
    return 0.5 * (grover_equal(first + second + gap, distance) - grover_equal(first + gap, distance)
                  - grover_equal(second + gap, distance) + grover_equal(gap, distance))


def quadrature(first_low, first_high, second_low, second_high, distance, panels=200, order=12):
    nodes, weights = np.polynomial.legendre.leggauss(order)

    def points(low, high):
        edges = np.linspace(low, high, panels + 1)
        half = np.diff(edges)[:, None] / 2
        centre = (edges[:-1] + edges[1:])[:, None] / 2
        return (centre + half * nodes).ravel(), (half * weights).ravel()

    x, wx = points(first_low, first_high)
    y, wy = points(second_low, second_high)
    kernel = 1 / np.sqrt((x[:, None] - y[None, :]) ** 2 + distance ** 2)
    return MU0 / (4 * math.pi) * float(wx @ kernel @ wy)


def test_equal_filaments_match_grover():
    length, distance = 200e-6, 16e-6
    reference = grover_equal(length, distance)
    assert coilgen.filament_mutual(0, length, 0, length, distance) == pytest.approx(reference, rel=1e-6)
    assert quadrature(0, length, 0, length, distance) == pytest.approx(reference, rel=1e-6)


@pytest.mark.parametrize("gap", [0.0, 35e-6])
def test_offset_filaments_match_grover_both_orders(gap):
    first, second, distance = 150e-6, 60e-6, 20e-6
    reference = grover_offset(first, second, gap, distance)
    start = first + gap
    forward = coilgen.filament_mutual(0, first, start, start + second, distance)
    backward = coilgen.filament_mutual(start, start + second, 0, first, distance)
    assert forward == pytest.approx(reference, rel=1e-6)
    assert backward == pytest.approx(reference, rel=1e-6)
    assert quadrature(0, first, start, start + second, distance) == pytest.approx(reference, rel=1e-6)


def test_overlapping_filaments_match_quadrature():
    first, second, distance = 120e-6, 70e-6, 12e-6
    tool = coilgen.filament_mutual(0, first, 30e-6, 100e-6, distance)
    assert tool == pytest.approx(quadrature(0, first, 30e-6, 100e-6, distance), rel=1e-6)
    assert tool == pytest.approx(coilgen.filament_mutual(30e-6, 100e-6, 0, first, distance), rel=1e-12)


def test_antiparallel_and_perpendicular_segments():
    def segment(axis, sign, offset):
        return coilgen.Segment("lg", 0, axis, sign, 0.0, 100e-6, offset, 13e-6, 10e-6, 3e-6, "TopMetal2")

    parallel = coilgen.segment_mutual(segment(0, 1, 0.0), segment(0, 1, 40e-6))
    assert parallel > 0
    assert coilgen.segment_mutual(segment(0, 1, 0.0), segment(0, -1, 40e-6)) == pytest.approx(-parallel)
    assert coilgen.segment_mutual(segment(0, 1, 0.0), segment(1, 1, 40e-6)) == 0.0


def test_bar_self_inductance_greenhouse():
    # 1 mm bar, 10 um by 3 um: 2 l (ln(2l/(w+t)) + 0.50049 + (w+t)/3l) nH with l in cm
    expected = 2 * 0.1 * (math.log(2 * 1000 / 13) + 0.50049 + 13 / 3000) * 1e-9
    assert coilgen.bar_self(1e-3, 10e-6, 3e-6) == pytest.approx(expected, rel=1e-9)


def test_skin_ladder_follows_skin_resistance():
    stack = coilgen.read_stack(coilgen.pdk_root() / coilgen.ITF_PATH)
    metal = stack.conductors["TopMetal2"]
    dc = 3.0
    high, shunt, ladder = coilgen.fit_ladder(dc, dc, FREQUENCY, [(metal, dc)])
    assert high * shunt / (high + shunt) == pytest.approx(dc, rel=1e-9)
    for frequency in (FREQUENCY, 2 * FREQUENCY):
        branch = shunt + 2j * math.pi * frequency * ladder
        resistance = (high * branch / (high + branch)).real
        assert resistance == pytest.approx(dc * coilgen.skin_ratio(metal, frequency), rel=1e-6)


def test_internal_inductance_of_a_thin_strip():
    # a thin strip holds mu0 t / 12 w in the field along it and as much again in the field across it
    width, thickness = 1000e-6, 1e-6
    limit = MU0 * thickness / (6 * width)
    assert coilgen.internal_inductance(width, thickness) == pytest.approx(limit, rel=0.01)
    assert coilgen.internal_inductance(thickness, width) == pytest.approx(
        coilgen.internal_inductance(width, thickness), rel=1e-9)
    assert coilgen.internal_inductance(16e-6, 6e-6) == pytest.approx(
        coilgen.internal_inductance(8e-6, 3e-6), rel=1e-9)


# MALFORMED GEOMETRY

@pytest.mark.parametrize("case, message", [
    ("coils_missing_key.toml", "missing key 'width'"),
    ("coils_zero_width.toml", "'width' must be positive"),
    ("coils_negative_width.toml", "'width' must be positive"),
    ("coils_narrow_spacing.toml", "under the TopMetal2 minimum"),
    ("coils_too_many_turns.toml", "do not fit"),
    ("coils_overlap.toml", "overlap"),
])
def test_malformed_geometry_is_rejected(case, message):
    WORK.mkdir(parents=True, exist_ok=True)
    output = WORK / f"rejected_{case}.sp"
    output.unlink(missing_ok=True)
    result = run_tool(CASES / case, output)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


def test_missing_kit_is_an_error():
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = run_tool(CONFIG, WORK / "nokit.sp", environment)
    assert result.returncode != 0
    assert "PDK_ROOT" in result.stderr

    environment["PDK_ROOT"] = str(WORK / "nokit")
    result = run_tool(CONFIG, WORK / "nokit.sp", environment)
    assert result.returncode != 0
    assert "not found" in result.stderr


# SHIPPED GEOMETRY

def test_netlist_header_and_ports(generated):
    netlist, _, _ = generated
    lines = netlist.read_text().splitlines()
    assert lines[0].startswith("* Generated by tools/coilgen.py from")
    body = [line for line in lines if not line.startswith("*")]
    assert body[0] == ".subckt coils lg_a lg_b ls_a ls_b ld_a ld_b sub"
    assert body[-1].startswith(".ends")
    assert not any(line.lower().startswith(".param") for line in lines)
    assert {line[0].upper() for line in body[1:-1]} <= set("RLKC")


def test_coupling_budgets(generated):
    _, _, couplings = generated
    assert abs(couplings["lg", "ld"]) <= 0.005
    assert abs(couplings["ls", "ld"]) <= 0.014


def test_couplings_below_one(generated):
    netlist, _, _ = generated
    values = [float(line.split()[3]) for line in netlist.read_text().splitlines() if line.startswith("K")]
    assert values
    assert max(abs(value) for value in values) < 1


# LOW-FREQUENCY INDUCTANCE

@pytest.mark.parametrize("config", [
    pytest.param(CONFIG, id="shipped"),
    pytest.param(CASES / "coils_spirals.toml", id="spirals"),
    pytest.param(CASES / "coils_spirals_narrow.toml", id="spirals_narrow"),
])
def test_port_inductance_at_1mhz_is_partial_inductance(config):
    WORK.mkdir(parents=True, exist_ok=True)
    check_port_inductance_at_1mhz(coilgen.generate(config, WORK / f"low_frequency_{config.stem}.sp"))


def check_port_inductance_at_1mhz(network):
    for coil in coilgen.PORT_ORDER:
        inductance, _ = coilgen.solve_port(network, coil, 1.0, coilgen.TNOM, frequency=1e6)
        assert inductance == pytest.approx(network.inductance[coil, coil], rel=0.005), coil


def test_ladder_only_lowers_section_inductance():
    WORK.mkdir(parents=True, exist_ok=True)
    network = coilgen.generate(CONFIG, WORK / "ladder_check.sp")
    values = {element.name: element.value for element in network.elements}
    mains = [element.name for element in network.elements
             if element.kind == "L" and not element.name.endswith("s")]
    assert mains
    for main in mains:
        label = main[1:]
        high, shunt, ladder = values[f"R{label}a"], values[f"R{label}b"], values[f"L{label}s"]
        series = []
        for frequency in (1e6, 1e9, FREQUENCY, 10e9):
            omega = 2 * math.pi * frequency
            branch = shunt + 1j * omega * ladder
            series.append(values[main] + (high * branch / (high + branch)).imag / omega)
        assert all(later < earlier for earlier, later in zip(series, series[1:])), main
        assert values[main] > 0


# NGSPICE AGAINST THE NODAL SOLUTION

DECK = """* {coil} one-port at {corner}
.include {netlist}
.param coil_rs={coil_rs}
.temp {temperature}
Xcoils {ports} coils
Idrive 0 {coil}_a dc 0 ac 1
.control
set num_threads=1
ac lin 1 {frequency} {frequency}
let impedance = v({coil}_a)
let inductance = imag(impedance) / (2 * pi * {frequency})
let quality = imag(impedance) / real(impedance)
echo "result $&inductance $&quality"
.endc
.end
"""


@pytest.mark.parametrize("coil, corner", [("lg", "tt"), ("ls", "tt"), ("ld", "tt"), ("lg", "ss_hot")])
def test_ngspice_matches_nodal_solution(generated, coil, corner):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    netlist, figures, _ = generated
    coil_rs, temperature = coilgen.CORNERS[corner]
    ports = " ".join(f"{name}_a 0" for name in ("lg", "ls", "ld")) + " 0"
    with tempfile.TemporaryDirectory(prefix="ngspice_", dir=WORK) as folder:
        deck = Path(folder) / "deck.sp"
        deck.write_text(DECK.format(coil=coil, corner=corner, netlist=netlist, coil_rs=coil_rs,
                                    temperature=temperature, ports=ports, frequency=FREQUENCY))
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                                 text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    match = re.search(r"^result\s+(\S+)\s+(\S+)\s*$", result.stdout, re.MULTILINE)
    assert match, result.stdout + result.stderr
    inductance, quality = float(match.group(1)), float(match.group(2))
    expected_inductance, expected_quality = figures[coil, corner]
    assert inductance == pytest.approx(expected_inductance, rel=0.02)
    assert quality == pytest.approx(expected_quality, rel=0.05)


@pytest.mark.parametrize("coil", ["lg", "ls", "ld"])
def test_ngspice_inductance_at_1mhz(generated, coil):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    netlist, _, _ = generated
    network = coilgen.generate(CONFIG, WORK / "ngspice_1mhz.sp")
    ports = " ".join(f"{name}_a 0" for name in ("lg", "ls", "ld")) + " 0"
    with tempfile.TemporaryDirectory(prefix="ngspice_", dir=WORK) as folder:
        deck = Path(folder) / "deck.sp"
        deck.write_text(DECK.format(coil=coil, corner="tt", netlist=netlist, coil_rs=1.0,
                                    temperature=coilgen.TNOM, ports=ports, frequency=1e6))
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                                 text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    match = re.search(r"^result\s+(\S+)\s+(\S+)\s*$", result.stdout, re.MULTILINE)
    assert match, result.stdout + result.stderr
    assert float(match.group(1)) == pytest.approx(network.inductance[coil, coil], rel=0.005)


# TIGHT SPIRALS

TIGHT_WIDTHS = (4.0, 6.0, 8.0, 10.0, 12.0, 14.0)


def tight_spirals(width):
    # seven turns at 2 um on every coil, ls with the least inner opening that fits
    spacing = 2.0
    wound = 14 * width + 12 * spacing
    text = "[substrate]\nresistivity_ohm_cm = 50.0\n"
    for name, opening, x in (("lg", 80.0, -700.0), ("ls", 2 * width, 0.0), ("ld", 160.0, 700.0)):
        text += (f'\n[[coil]]\nname = "{name}"\nturns = 7\nwidth = {width}\nspacing = {spacing}\n'
                 f'outer = {wound + opening}\nmetal = "TopMetal2"\nunderpass = "TopMetal1"\n'
                 f'x = {x}\ny = 0.0\norientation = 0\n')
    return text


@pytest.fixture(scope="module", params=TIGHT_WIDTHS, ids=lambda width: f"{width:g}um")
def tight(request):
    folder = WORK / "tight"
    folder.mkdir(parents=True, exist_ok=True)
    config = folder / f"coils_tight_{request.param:g}um.toml"
    config.write_text(tight_spirals(request.param))
    return coilgen.generate(config, folder / f"coils_tight_{request.param:g}um.sp")


def test_tight_spiral_matrix(tight):
    values = {element.name: element.value for element in tight.elements if element.kind == "L"}
    names = sorted({name for _, first, second, _ in tight.couplings for name in (first, second)})
    index = {name: position for position, name in enumerate(names)}
    matrix = np.diag([values[name] for name in names])
    for _, first, second, k in tight.couplings:
        mutual = k * math.sqrt(values[first] * values[second])
        matrix[index[first], index[second]] = matrix[index[second], index[first]] = mutual
    assert len(names) == 21
    np.linalg.cholesky(matrix)
    assert max(abs(k) for *_, k in tight.couplings) < 1


def test_tight_spiral_inductance_at_1mhz(tight):
    check_port_inductance_at_1mhz(tight)


def test_tight_spiral_is_passive(tight):
    for corner, (coil_rs, temperature) in coilgen.CORNERS.items():
        for coil in coilgen.PORT_ORDER:
            for frequency in np.geomspace(1e6, 10e9, 41):
                impedance = coilgen.port_impedance(tight, coil, coil_rs, temperature, frequency)
                assert impedance.real >= 0, (corner, coil, frequency)

        # An inductance matrix that is not positive definite leaves Re(Z) positive on the
        # jw axis and shows up only as a natural frequency in the right half plane.
        # The eigenvalues of static^-1 dynamic are -1/s.
        _, static, dynamic = coilgen.nodal_matrices(tight, coil_rs, temperature)
        growth = np.linalg.eigvals(np.linalg.solve(static, dynamic))
        assert growth.real.min() >= -1e-9 * np.abs(growth).max(), corner
