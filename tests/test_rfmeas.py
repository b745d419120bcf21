import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BOLTZMANN = 1.380649e-23
CENTRE = 2.44e9

sys.path.insert(0, str(ROOT))
from tools import rfmeas  # noqa: E402
from tools.rfmeas import MeasurementError  # noqa: E402


# HELPERS

def simulate(deck, folder, outputs):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    rfmeas.run_ngspice(CASES / deck, folder, outputs)
    return folder


def line_s(impedance, theta, reference=50.0):
    gamma = (impedance - reference) / (impedance + reference)
    phase = np.exp(-1j * np.asarray(theta))
    denominator = 1 - gamma ** 2 * phase ** 2
    s = np.empty((np.size(theta), 2, 2), dtype=complex)
    s[:, 0, 0] = s[:, 1, 1] = gamma * (1 - phase ** 2) / denominator
    s[:, 1, 0] = s[:, 0, 1] = (1 - gamma ** 2) * phase / denominator
    return s


def two_port(s11, s12, s21, s22):
    return np.array([[[s11, s12], [s21, s22]]], dtype=complex)


def tank(freq, centre=CENTRE, resistance=500.0, capacitance=1e-12):
    inductance = 1 / ((2 * math.pi * centre) ** 2 * capacitance)
    omega = 2 * math.pi * np.asarray(freq)
    return 1 / (1 / resistance + 1j * omega * capacitance + 1 / (1j * omega * inductance))


# ATTENUATOR

@pytest.fixture(scope="module")
def attenuator(tmp_path_factory):
    return simulate("rfmeas_attenuator.sp", tmp_path_factory.mktemp("attenuator"),
                    ["forward.txt", "reverse.txt", "noise.txt"])


def test_attenuator_s_parameters(attenuator):
    freq, s = rfmeas.s_from_runs(attenuator / "forward.txt", attenuator / "reverse.txt", "v(p1)", "v(p2)")
    assert len(freq) == 11
    assert freq[0] == pytest.approx(1e8) and freq[-1] == pytest.approx(1e10)
    assert np.abs(s[:, 1, 0]) == pytest.approx(0.501187, abs=2e-6)
    assert np.abs(s[:, 0, 1]) == pytest.approx(0.501187, abs=2e-6)
    assert np.abs(s[:, 0, 0]) == pytest.approx(0, abs=1e-7)
    assert np.abs(s[:, 1, 1]) == pytest.approx(0, abs=1e-7)
    assert np.all(np.real(s[:, 1, 0]) > 0)
    assert rfmeas.db(s[:, 1, 0]) == pytest.approx(-6.0, abs=1e-4)


def test_attenuator_is_stable(attenuator):
    freq, s = rfmeas.s_from_runs(attenuator / "forward.txt", attenuator / "reverse.txt", "v(p1)", "v(p2)")
    k, delta = rfmeas.rollett(s)
    assert k == pytest.approx((1 + 0.501187 ** 4) / (2 * 0.501187 ** 2), rel=1e-5)
    assert np.all(delta == pytest.approx(0.501187 ** 2, rel=1e-5))
    assert np.all(rfmeas.unconditionally_stable(s))
    value, frequency = rfmeas.least_k(freq, s)
    assert value > 2


def test_attenuator_noise_figure(attenuator):
    noise = rfmeas.read_wrdata(attenuator / "noise.txt", ["onoise_spectrum", "onoise_rs1", "inoise_spectrum"])
    noiseless_load = np.zeros_like(noise["onoise_spectrum"])
    figure = rfmeas.noise_figure(noise["onoise_spectrum"], noise["onoise_rs1"], noiseless_load, 290.0)
    assert figure == pytest.approx(6.0, abs=1e-4)
    from_input = rfmeas.noise_figure_from_input(noise["inoise_spectrum"], 50.0, 290.0)
    assert from_input == pytest.approx(6.0, abs=1e-4)


def test_noiseless_load_has_no_spectrum(attenuator):
    with pytest.raises(MeasurementError, match="onoise_rs2"):
        rfmeas.read_wrdata(attenuator / "noise.txt", ["onoise_spectrum", "onoise_rs1", "onoise_rs2"])


# MATCHED PADS WITH NOISY LOADS

PAD_TEMPERATURES = (-20, 27, 85)


@pytest.fixture(scope="module")
def pads(tmp_path_factory):
    outputs = [f"pad{loss}_{celsius}.txt" for loss in (3, 10) for celsius in PAD_TEMPERATURES]
    return simulate("rfmeas_pads.sp", tmp_path_factory.mktemp("pads"), outputs)


# A pad of loss L at T kelvin has F = 1 + (L - 1) T / 290. Counting the load adds about
# 3 dB, and leaving the source at the deck's temperature moves the answer by 0.07 dB or more.
@pytest.mark.parametrize("loss_db, source, load", [(3, "rsa", "rla"), (10, "rsb", "rlb")])
@pytest.mark.parametrize("celsius", PAD_TEMPERATURES)
def test_pad_noise_figure_leaves_the_load_out(pads, loss_db, source, load, celsius):
    noise = rfmeas.read_wrdata(pads / f"pad{loss_db}_{celsius}.txt",
                               ["onoise_spectrum", f"onoise_{source}", f"onoise_{load}"])
    kelvin = celsius + 273.15
    loss = 10 ** (loss_db / 10)
    expected = 10 * math.log10(1 + (loss - 1) * kelvin / 290)
    figure = rfmeas.noise_figure(noise["onoise_spectrum"], noise[f"onoise_{source}"], noise[f"onoise_{load}"],
                                 kelvin)
    assert len(figure) == 5
    assert figure == pytest.approx(expected, abs=0.05)


# LOSSLESS LINES

@pytest.fixture(scope="module")
def lines(tmp_path_factory):
    folder = simulate("rfmeas_line.sp", tmp_path_factory.mktemp("line"), ["forward.txt", "reverse.txt"])
    matched = rfmeas.s_from_runs(folder / "forward.txt", folder / "reverse.txt", "v(a1)", "v(a2)")
    mismatched = rfmeas.s_from_runs(folder / "forward.txt", folder / "reverse.txt", "v(b1)", "v(b2)")
    return matched, mismatched


def test_line_matches_analytic(lines):
    for (freq, s), impedance in zip(lines, (50.0, 75.0)):
        theta = 2 * math.pi * freq * 50e-12
        assert np.max(np.abs(s - line_s(impedance, theta))) < 1e-7


def test_line_phase_lags(lines):
    (freq, s), _ = lines
    s21 = rfmeas.value_at(freq, s[:, 1, 0], CENTRE)
    assert abs(s21) == pytest.approx(1, abs=1e-7)
    assert np.degrees(np.angle(s21)) == pytest.approx(-360 * CENTRE * 50e-12, abs=1e-4)


def test_lossless_line_sits_on_the_boundary(lines):
    for freq, s in lines:
        k, delta = rfmeas.rollett(s)
        assert k == pytest.approx(1, abs=1e-6)
        assert delta == pytest.approx(1, abs=1e-6)
        assert not np.any(rfmeas.unconditionally_stable(s))


def test_analytic_lossless_line():
    theta = np.linspace(0.1, 3.0, 30)
    for impedance in (50.0, 75.0, 20.0):
        s = line_s(impedance, theta)
        k, delta = rfmeas.rollett(s)
        assert k == pytest.approx(1, abs=1e-12)
        assert delta == pytest.approx(1, abs=1e-12)
        assert not np.any(rfmeas.unconditionally_stable(s))
        assert np.abs(s[:, 1, 0]) ** 2 + np.abs(s[:, 0, 0]) ** 2 == pytest.approx(1, abs=1e-12)


# UNILATERAL AMPLIFIER

AMPLIFIER = np.array([[1 / 3, 0], [-2, -1 / 3]])


def test_amplifier_from_two_runs(tmp_path):
    folder = simulate("rfmeas_amplifier.sp", tmp_path, ["forward.txt", "reverse.txt"])
    freq, s = rfmeas.s_from_runs(folder / "forward.txt", folder / "reverse.txt", "v(p1)", "v(p2)")
    assert len(freq) == 5
    assert np.max(np.abs(s - AMPLIFIER)) < 1e-8
    k, delta = rfmeas.rollett(s)
    assert np.all(k == math.inf)
    assert delta == pytest.approx(1 / 9, abs=1e-8)


def test_amplifier_from_sp(tmp_path):
    folder = simulate("rfmeas_amplifier_sp.sp", tmp_path, ["sp.txt"])
    freq, s = rfmeas.s_from_sp(folder / "sp.txt")
    assert len(freq) == 5
    assert np.max(np.abs(s - AMPLIFIER)) < 1e-8


def test_line_from_sp(tmp_path):
    folder = simulate("rfmeas_line_sp.sp", tmp_path, ["sp.txt"])
    freq, s = rfmeas.s_from_sp(folder / "sp.txt")
    assert np.max(np.abs(s - line_s(75.0, 2 * math.pi * freq * 50e-12))) < 1e-7


def test_s_from_sp_rejects_real_columns():
    with pytest.raises(MeasurementError):
        rfmeas.s_from_sp(CASES / "rfmeas_wrdata_mixed.txt")


# ROLLETT K

def test_bilateral_k_by_hand():
    # S11 = 0.6 at -90 deg, S12 = 0.05, S21 = 4 at 90 deg, S22 = 0.5 at -45 deg
    s = two_port(0.6 * np.exp(-0.5j * math.pi), 0.05, 4j, 0.5 * np.exp(-0.25j * math.pi))
    k, delta = rfmeas.rollett(s)
    assert k[0] == pytest.approx(1.512132, abs=1e-6)
    assert delta[0] == pytest.approx(0.463522, abs=1e-6)
    assert rfmeas.unconditionally_stable(s)[0]


def test_potentially_unstable_k_by_hand():
    s = two_port(0.6 * np.exp(-0.5j * math.pi), 0.2, 4j, 0.5 * np.exp(-0.25j * math.pi))
    k, delta = rfmeas.rollett(s)
    assert k[0] == pytest.approx(0.912132, abs=1e-6)
    assert delta[0] > 1
    assert not rfmeas.unconditionally_stable(s)[0]


def test_nearly_unilateral_k():
    k, delta = rfmeas.rollett(two_port(0.5, 0.01, 5, 0.5))
    assert k[0] == pytest.approx(5.4, rel=1e-12)
    assert delta[0] == pytest.approx(0.2, rel=1e-12)


def test_unilateral_k_is_signed_infinity():
    k, _ = rfmeas.rollett(two_port(0.5, 0, 5, 0.5))
    assert k[0] == math.inf
    assert rfmeas.unconditionally_stable(two_port(0.5, 0, 5, 0.5))[0]
    k, _ = rfmeas.rollett(two_port(1.2, 0, 5, 0.5))
    assert k[0] == -math.inf
    assert not rfmeas.unconditionally_stable(two_port(1.2, 0, 5, 0.5))[0]


def test_least_k_in_both_orders():
    freq = np.array([1e9, 2e9, 3e9])
    couplings = np.array([0.2, 0.05, 0.01])
    s = np.concatenate([two_port(0.5, coupling, 5, 0.5) for coupling in couplings])
    k, _ = rfmeas.rollett(s)
    value, frequency = rfmeas.least_k(freq, s)
    assert (value, frequency) == (pytest.approx(k[0]), 1e9)
    value, frequency = rfmeas.least_k(freq, s[::-1])
    assert (value, frequency) == (pytest.approx(k[0]), 3e9)


def test_least_k_finds_negative_infinity():
    s = np.concatenate([two_port(0.5, 0.01, 5, 0.5), two_port(1.2, 0, 5, 0.5)])
    assert rfmeas.least_k([1e9, 2e9], s) == (-math.inf, 2e9)


def test_s_from_voltages_known_ports():
    s = rfmeas.s_from_voltages([0.5], [0.25j], [0.25j], [0.75], source=1.0)
    assert s[0] == pytest.approx(np.array([[0, 0.5j], [0.5j, 0.5]]))
    s = rfmeas.s_from_voltages([1.0], [0.5], [0.5], [1.0], source=2.0)
    assert s[0] == pytest.approx(np.array([[0, 0.5], [0.5, 0]]))
    with pytest.raises(MeasurementError):
        rfmeas.s_from_voltages([0.5, 0.5], [0.25], [0.25], [0.5])
    with pytest.raises(MeasurementError):
        rfmeas.s_from_voltages([0.5], [0.25], [0.25], [0.5], source=0)


# WORST OF A SWEEP

@pytest.mark.parametrize("values, mode, index", [
    ([1.0, 3.0, 2.0], "min", 0),
    ([3.0, 2.0, 1.0], "min", 2),
    ([5.0, 1.0, 2.0], "max", 0),
    ([1.0, 2.0, 5.0], "max", 2),
    ([-1.0, -3.0, 2.0], "min", 1),
    ([-1.0, -3.0, -2.0], "max", 0),
])
def test_worst_in_both_orders(values, mode, index):
    freq = [1e9, 2e9, 3e9]
    assert rfmeas.worst(values, mode, freq) == (values[index], index, freq[index])
    assert rfmeas.worst(values, mode) == (values[index], index, None)


def test_worst_ties_go_to_the_first_point():
    assert rfmeas.worst([2.0, 1.0, 1.0, 3.0], "min")[1] == 1
    assert rfmeas.worst([3.0, 1.0, 3.0], "max")[1] == 0


def test_worst_takes_infinity():
    assert rfmeas.worst([1.0, -math.inf, 2.0], "min")[1] == 1
    assert rfmeas.worst([1.0, math.inf, 2.0], "max")[1] == 1


@pytest.mark.parametrize("values, mode, freq", [
    ([1.0, math.nan, 2.0], "min", None),
    ([math.nan], "max", None),
    ([], "min", None),
    ([[1.0, 2.0], [3.0, 4.0]], "min", None),
    ([1.0, 2.0], "mean", None),
    ([1.0, 2.0], "MIN", None),
    ([1.0, 2.0], "min", [1e9, 2e9, 3e9]),
])
def test_worst_rejects(values, mode, freq):
    with pytest.raises(MeasurementError):
        rfmeas.worst(values, mode, freq)


def test_value_at():
    freq = [1e9, 2e9, 4e9]
    assert rfmeas.value_at(freq, [1.0, 3.0, 7.0], 3e9) == pytest.approx(5.0)
    assert rfmeas.value_at(freq, [1.0, 1j, -1.0], 1.5e9) == pytest.approx(0.5 + 0.5j)
    assert rfmeas.value_at(freq, [1.0, 3.0, 7.0], 1e9) == pytest.approx(1.0)
    for frequency in (0.5e9, 4.5e9, math.nan):
        with pytest.raises(MeasurementError):
            rfmeas.value_at(freq, [1.0, 3.0, 7.0], frequency)
    with pytest.raises(MeasurementError):
        rfmeas.value_at([1e9, 3e9, 2e9], [1.0, 3.0, 7.0], 2e9)
    with pytest.raises(MeasurementError):
        rfmeas.value_at(freq, [1.0, 3.0], 2e9)


# GAIN PEAK

def test_gain_peak_of_a_tank():
    # 7 MHz steps offset by 1.3 MHz, so no point lands on the centre
    freq = np.arange(2.0e9, 3.0e9, 7e6) + 1.3e6
    assert np.min(np.abs(freq - CENTRE)) > 1e6
    peak, top, error = rfmeas.gain_peak(freq, tank(freq) / 50.0, 2.5e9)
    assert peak == pytest.approx(CENTRE, abs=50e3)
    assert top == pytest.approx(20.0, abs=1e-3)
    assert error == pytest.approx(100 * (peak - 2.5e9) / 2.5e9)
    assert error < 0
    _, _, error = rfmeas.gain_peak(freq, tank(freq) / 50.0, 2.4e9)
    assert error == pytest.approx(100 * (CENTRE - 2.4e9) / 2.4e9, abs=1e-2)
    assert error > 0
    assert rfmeas.gain_peak(freq, tank(freq) / 50.0)[2] is None


def test_gain_peak_on_a_coarse_uneven_grid():
    freq = np.array([2.0e9, 2.2e9, 2.35e9, 2.47e9, 2.6e9, 2.9e9])
    peak, _, _ = rfmeas.gain_peak(freq, tank(freq, resistance=200.0))
    assert abs(peak - CENTRE) < abs(2.47e9 - CENTRE)
    assert peak == pytest.approx(CENTRE, rel=5e-3)


def test_gain_peak_picks_the_higher_of_two():
    freq = np.linspace(1.8e9, 3.2e9, 141) + 3e6
    for low, high in ((500.0, 300.0), (300.0, 500.0)):
        s21 = np.maximum(np.abs(tank(freq, 2.2e9, low)), np.abs(tank(freq, 2.8e9, high)))
        peak, _, _ = rfmeas.gain_peak(freq, s21)
        expected = 2.2e9 if low > high else 2.8e9
        assert peak == pytest.approx(expected, rel=5e-3)


@pytest.mark.parametrize("start, stop", [(2.44e9, 3.0e9), (1.8e9, 2.44e9), (2.5e9, 3.0e9), (1.8e9, 2.4e9)])
def test_gain_peak_on_an_edge_fails(start, stop):
    freq = np.linspace(start, stop, 57)
    with pytest.raises(MeasurementError, match="edge"):
        rfmeas.gain_peak(freq, tank(freq))


def test_gain_peak_rejects():
    freq = np.linspace(2e9, 3e9, 11)
    with pytest.raises(MeasurementError):
        rfmeas.gain_peak(freq[::-1], tank(freq[::-1]))
    with pytest.raises(MeasurementError):
        rfmeas.gain_peak(freq, tank(freq)[:-1])
    with pytest.raises(MeasurementError):
        rfmeas.gain_peak(freq, np.where(freq == freq[3], 0, tank(freq)))
    with pytest.raises(MeasurementError):
        rfmeas.gain_peak(freq, np.where(freq == freq[3], math.nan, tank(freq)))
    with pytest.raises(MeasurementError):
        rfmeas.gain_peak([], [])
    with pytest.raises(MeasurementError):
        rfmeas.gain_peak(freq[:2], tank(freq[:2]))


# NOISE FIGURE

# A matched load at the pad's temperature adds k T to the pad's own k T at the output.
def test_noise_figure_of_a_warm_attenuator():
    loss = 10 ** 0.6
    kelvin = 300.15
    total = np.sqrt(2 * BOLTZMANN * kelvin) * np.ones(3)
    load = np.sqrt(BOLTZMANN * kelvin) * np.ones(3)
    source = load / math.sqrt(loss)
    expected = 10 * math.log10(1 + (loss - 1) * kelvin / 290)
    assert rfmeas.noise_figure(total, source, load, kelvin) == pytest.approx(expected, abs=1e-9)
    assert rfmeas.noise_figure(total, source, load, 290.0) == pytest.approx(6.0, abs=1e-9)


def test_noise_figure_of_a_noiseless_network():
    assert rfmeas.noise_figure([3e-10], [3e-10], [0.0]) == pytest.approx(0, abs=1e-12)
    assert rfmeas.noise_figure([5e-10], [3e-10], [4e-10]) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("total, source, load, kelvin", [
    ([4e-10], [0.0], [0.0], 290.0),
    ([2e-10], [3e-10], [0.0], 290.0),
    ([math.nan], [3e-10], [0.0], 290.0),
    ([4e-10], [math.nan], [0.0], 290.0),
    ([math.inf], [3e-10], [0.0], 290.0),
    ([-4e-10], [3e-10], [0.0], 290.0),
    ([4e-10, 4e-10], [3e-10, 3e-10, 3e-10], [0.0, 0.0], 290.0),
    ([4e-10], [3e-10], [0.0], 0.0),
    ([4e-10], [3e-10], [0.0], -290.0),
    ([], [], [], 290.0),
    ([5e-10, 5e-10], [3e-10, 3e-10], None, 290.0),
    ([5e-10, 5e-10], [3e-10, 3e-10], [], 290.0),
    ([5e-10, 5e-10], [3e-10, 3e-10], [4e-10], 290.0),
    ([5e-10, 5e-10], [3e-10, 3e-10], [4e-10, 4e-10, 4e-10], 290.0),
    ([5e-10, 5e-10], [3e-10, 3e-10], [4e-10, -4e-10], 290.0),
    ([5e-10, 5e-10], [3e-10, 3e-10], [4e-10, math.nan], 290.0),
    ([5e-10, 5e-10], [3e-10, 3e-10], [4e-10, math.inf], 290.0),
    ([5e-10, 5e-10], [3e-10, 3e-10], [[4e-10, 4e-10]], 290.0),
    ([5e-10, 5e-10], [3e-10, 3e-10], [4e-10, 6e-10], 290.0),
    ([5e-10, 5e-10], [3e-10, 3e-10], [4e-10, 4.1e-10], 290.0),
])
def test_noise_figure_rejects(total, source, load, kelvin):
    with pytest.raises(MeasurementError):
        rfmeas.noise_figure(total, source, load, kelvin)


def test_noise_figure_rejects_a_load_above_the_total():
    with pytest.raises(MeasurementError, match="load"):
        rfmeas.noise_figure([5e-10], [3e-10], [6e-10])


def test_noise_figure_needs_the_load():
    with pytest.raises(MeasurementError, match="load"):
        rfmeas.noise_figure([5e-10], [3e-10], None)
    with pytest.raises(TypeError):
        rfmeas.noise_figure([5e-10], [3e-10])


@pytest.mark.parametrize("inoise, ohms, kelvin", [
    ([1e-10], 50.0, 290.0),
    ([math.nan], 50.0, 290.0),
    ([1.3e-9], 0.0, 290.0),
    ([1.3e-9], 50.0, 0.0),
    ([], 50.0, 290.0),
])
def test_noise_figure_from_input_rejects(inoise, ohms, kelvin):
    with pytest.raises(MeasurementError):
        rfmeas.noise_figure_from_input(inoise, ohms, kelvin)


def test_instance_temperature_adds_27_kelvin(tmp_path):
    folder = simulate("rfmeas_resistor_temp.sp", tmp_path, ["instance_temp.txt", "delta_temp.txt"])
    hot = rfmeas.read_wrdata(folder / "instance_temp.txt", ["onoise_rhot"])["onoise_rhot"]
    delta = rfmeas.read_wrdata(folder / "delta_temp.txt", ["onoise_rdelta"])["onoise_rdelta"]
    assert hot ** 2 / (BOLTZMANN * 50) == pytest.approx(290.0 + 27.0, abs=0.05)
    assert delta ** 2 / (BOLTZMANN * 50) == pytest.approx(300.15 + 10.0, abs=0.05)


# PRINTED VALUES

def test_read_printed_known_values():
    values = rfmeas.read_printed(CASES / "rfmeas_printed.txt", ["time_end", "DONE_END", "c0_end"])
    assert values == {"time_end": pytest.approx(4.865e-06), "DONE_END": pytest.approx(1.2),
                      "c0_end": pytest.approx(-3.5e-04)}


@pytest.mark.parametrize("name", [
    "rfmeas_printed_garbled.txt",
    "rfmeas_printed_twice.txt",
    "rfmeas_printed_nan.txt",
    "rfmeas_printed_missing.txt",
])
def test_read_printed_rejects(name):
    if name != "rfmeas_printed_missing.txt":
        assert (CASES / name).is_file()
    with pytest.raises(MeasurementError):
        rfmeas.read_printed(CASES / name, ["time_end", "done_end", "c0_end"])


def test_read_printed_needs_every_name():
    with pytest.raises(MeasurementError):
        rfmeas.read_printed(CASES / "rfmeas_printed.txt", ["time_end", "c1_end"])


def test_read_printed_passes_over_notes_only_when_asked(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("code = 8\n# search results of another run\nbest_code = 19\n")
    assert rfmeas.read_printed(log, ["code", "best_code"], comments=True) == {"code": 8.0, "best_code": 19.0}
    with pytest.raises(MeasurementError):
        rfmeas.read_printed(log, ["code", "best_code"])


# WRDATA FILES

def test_read_wrdata_groups_columns():
    sweep = rfmeas.read_wrdata(CASES / "rfmeas_wrdata_mixed.txt", ["v(a)", "I(B)"])
    assert sweep.scale_name == "frequency"
    assert sweep.scale == pytest.approx([1e9, 2e9])
    assert sweep["v(a)"] == pytest.approx([0.5 - 0.25j, 0.125 + 1j])
    assert not np.iscomplexobj(sweep["i(b)"])
    assert sweep["i(b)"] == pytest.approx([1e-3, -2e-3])
    assert sweep["v(c)"] == pytest.approx([3.0 + 4.0j, -1.0 + 0.0j])
    with pytest.raises(MeasurementError):
        sweep["v(d)"]


@pytest.mark.parametrize("name", [
    "rfmeas_wrdata_empty.txt",
    "rfmeas_wrdata_blank.txt",
    "rfmeas_wrdata_no_header.txt",
    "rfmeas_wrdata_header_only.txt",
    "rfmeas_wrdata_scale_only.txt",
    "rfmeas_wrdata_garbled.txt",
    "rfmeas_wrdata_short_row.txt",
    "rfmeas_wrdata_long_row.txt",
    "rfmeas_wrdata_nan.txt",
    "rfmeas_wrdata_inf.txt",
    "rfmeas_wrdata_repeated_scale.txt",
    "rfmeas_wrdata_repeated_vector.txt",
    "rfmeas_wrdata_missing.txt",
])
def test_read_wrdata_rejects(name):
    if name != "rfmeas_wrdata_missing.txt":
        assert (CASES / name).is_file()
    with pytest.raises(MeasurementError):
        rfmeas.read_wrdata(CASES / name)


def test_read_wrdata_wants_named_vectors():
    with pytest.raises(MeasurementError, match="v\\(z\\)"):
        rfmeas.read_wrdata(CASES / "rfmeas_wrdata_mixed.txt", ["v(a)", "v(z)"])


def test_s_from_runs_rejects_real_and_mismatched_files(tmp_path):
    mixed = CASES / "rfmeas_wrdata_mixed.txt"
    with pytest.raises(MeasurementError):
        rfmeas.s_from_runs(mixed, mixed, "v(a)", "i(b)")
    shifted = tmp_path / "shifted.txt"
    shifted.write_text(mixed.read_text().replace("2.00000000e+09", "2.10000000e+09"))
    with pytest.raises(MeasurementError):
        rfmeas.s_from_runs(mixed, shifted, "v(a)", "v(c)")
    assert rfmeas.s_from_runs(mixed, mixed, "v(a)", "v(c)")[1].shape == (2, 2, 2)


def test_s_from_runs_rejects_a_dc_sweep():
    with pytest.raises(MeasurementError):
        rfmeas.s_from_runs(CASES / "rfmeas_wrdata_dc.txt", CASES / "rfmeas_wrdata_dc.txt", "v(a)", "v(c)")


def test_db():
    assert rfmeas.db([0.5, -2.0, 1j]) == pytest.approx([-6.0206, 6.0206, 0.0], abs=1e-4)
    with pytest.raises(MeasurementError):
        rfmeas.db([1.0, 0.0])


# NGSPICE RUNS

@pytest.mark.parametrize("deck, message", [
    ("rfmeas_bad_subckt.sp", "unknown subckt"),
    ("rfmeas_missing_vector.sp", "not available"),
    ("rfmeas_no_output.sp", "wrote no out.txt"),
    ("rfmeas_failed_meas.sp", "out of interval"),
])
def test_run_ngspice_fails(deck, message, tmp_path):
    with pytest.raises(MeasurementError, match=message):
        simulate(deck, tmp_path, ["out.txt"])
    assert (tmp_path / (Path(deck).stem + ".log")).is_file()


def test_stop_condition_ends_a_cosim_run(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    sources = [ROOT / "rtl" / name for name in ("peak_search_cosim.sv", "osarel_logic.sv",
                                                 "reset_synchroniser.sv", "peak_search.sv")]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "peak_search_cosim.vvp"),
                               *map(str, sources)], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    log = rfmeas.run_ngspice(CASES / "rfmeas_cosim_stop.sp", tmp_path, ["stop_end.txt"])
    assert "pause requested" in log
    end = rfmeas.read_printed(tmp_path / "stop_end.txt", ["time_end", "done_end"])
    assert 4.1e-6 < end["time_end"] < 4.4e-6 and end["done_end"] > 0.9


STOPPED = "1 : condition met: stop  when v(done_late) > 0.9\ndoAnalyses: {}\n"


@pytest.mark.parametrize("report", ["pause requested", "Too many iterations without convergence"])
def test_report_after_a_met_stop_is_the_pause(report):
    assert rfmeas.failed_lines("Circuit: x\n" + STOPPED.format(report)) == []


@pytest.mark.parametrize("log", [
    "Circuit: x\ndoAnalyses: Too many iterations without convergence\n",
    "doAnalyses: timestep too small\n1 : condition met: stop  when v(done_late) > 0.9\n",
    "1 : condition met: stop  when v(a) > 1\nNote: x\ndoAnalyses: iteration limit reached\n",
])
def test_report_without_a_met_stop_fails(log):
    assert rfmeas.failed_lines(log)


def test_run_ngspice_removes_stale_output(tmp_path):
    (tmp_path / "out.txt").write_text("frequency v(b) v(b)\n1 2 3\n")
    with pytest.raises(MeasurementError, match="wrote no out.txt"):
        simulate("rfmeas_no_output.sp", tmp_path, ["out.txt"])
    assert not (tmp_path / "out.txt").exists()


def test_run_ngspice_missing_deck(tmp_path):
    with pytest.raises(MeasurementError):
        rfmeas.run_ngspice(CASES / "rfmeas_no_such_deck.sp", tmp_path)


def test_run_ngspice_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasurementError, match="not installed"):
        rfmeas.run_ngspice(CASES / "rfmeas_attenuator.sp", tmp_path)
