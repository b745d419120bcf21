import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RUNNER = ROOT / "benches" / "startup" / "run.py"
SEARCH_DECK = ROOT / "benches" / "startup" / "search.sp"

sys.path.insert(0, str(ROOT))
from tools import rfmeas  # noqa: E402

spec = importlib.util.spec_from_file_location("startup_run", RUNNER)
startup = importlib.util.module_from_spec(spec)
spec.loader.exec_module(startup)


# HELPERS

def compile_logic(folder):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / "Peak_Search_Cosim.vvp"
    sources = [ROOT / "rtl" / name for name in ("peak_search_cosim.sv", "osarel_logic.sv",
                                                 "reset_synchroniser.sv", "peak_search.sv")]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(output), *map(str, sources)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return output


def cosim_deck(folder, model_line):
    deck = (CASES / "startup_cosim_logic.sp").read_text()
    deck = deck.replace(".control", model_line + "\n\n.control", 1)
    path = folder / "cosim.sp"
    path.write_text(deck)
    return path


def bench_model_line():
    match = re.search(r"^\.model\s+search\s+d_cosim\b.*$", SEARCH_DECK.read_text(), re.MULTILINE)
    assert match, f"no d_cosim model in {SEARCH_DECK}"
    return match.group(0)


def logic_moved(folder):
    # reset code 16, then code 0 with det_en high while code 0 is tracked, and done at the end
    trace = rfmeas.read_wrdata(folder / "cosim.txt", ["v(done)", "v(det_en)", "v(c4)"])

    def level(name, time):
        return rfmeas.value_at(trace.scale, trace[name], time)

    return (level("v(c4)", 30e-9) > 1.0 and level("v(c4)", 200e-9) < 0.2
            and level("v(det_en)", 200e-9) > 1.0 and trace["v(done)"][-1] > 1.0)


# LOGIC IN A PATH WITH CAPITALS

def test_logic_loads_from_a_path_with_capitals(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path / "Projects" / "Osarel"
    folder.mkdir(parents=True)
    logic = compile_logic(tmp_path / "Projects" / "Build")
    startup.stage_logic(folder, logic)
    deck = cosim_deck(folder, bench_model_line())
    rfmeas.run_ngspice(deck, folder, ["cosim.txt"])
    assert logic_moved(folder), "the search logic did not run from a folder whose path holds capitals"


def test_logic_that_does_not_load_is_seen(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path / "Projects" / "Osarel"
    folder.mkdir(parents=True)
    deck = cosim_deck(folder, '.model search d_cosim simulation="ivlng" sim_args=["nologic.vvp"]')

    # ngspice sometimes hangs once Icarus has failed to open the logic, which counts as not loaded
    try:
        subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=20)
    except subprocess.TimeoutExpired:
        return
    assert not (folder / "cosim.txt").exists() or not logic_moved(folder)


# SIGN-OFF NETLIST

def test_netlist_without_core_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(CASES / "startup_netlist_no_core.sp"), SIGNOFF_VDD="1.2",
                       SIGNOFF_TEMP="27")
    result = subprocess.run([sys.executable, str(RUNNER)], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "does not define lna_core" in result.stderr
    assert not (tmp_path / "search_end.txt").exists()


def test_decks_take_the_core_from_the_netlist_alone():
    for name in ("search.sp", "all_codes.sp", "small_signal.sp"):
        text = (ROOT / "benches" / "startup" / name).read_text().lower()
        includes = re.findall(r'^\.include\s+"?([^"\s]+)', text, re.MULTILINE)
        assert "startup.inc" in includes, name
        assert not any("blocks/" in path or "lna_core" in path for path in includes), name


# NETLIST TRIM

def subckt_lines(text):
    return [line for line in text.splitlines() if line.startswith(("X", "C"))]


def test_shorted_dummies_are_dropped():
    text, dropped = startup.without_shorted((CASES / "startup_fingers.spice").read_text())
    names = [line.split()[0] for line in subckt_lines(text)]
    assert dropped == 2
    assert "X6" not in names and "X7" not in names
    assert {"X1", "X3", "X5", "X8", "X9", "X10", "C1"} <= set(names)


def test_instance_on_two_lines_fails():
    with pytest.raises(rfmeas.MeasurementError):
        startup.without_shorted("X1 d g s vss sg13_lv_nmos w=1u\n+ l=0.13u\n")


def test_identical_fingers_are_merged():
    trimmed, _ = startup.without_shorted((CASES / "startup_fingers.spice").read_text())
    text, removed = startup.merged_parallel(trimmed)
    lines = {line.split()[0]: line for line in subckt_lines(text)}
    assert removed == 3
    assert lines["X1"].endswith(" m=4")
    assert not any(name in lines for name in ("X2", "X4", "X10"))
    # the other orientation and the other junction stay apart, and capacitors are not merged
    assert "m=" not in lines["X3"] and "m=" not in lines["X5"]
    assert "X8" in lines and "X9" in lines and "m=" not in lines["X8"]


def test_instance_with_m_fails():
    with pytest.raises(rfmeas.MeasurementError):
        startup.merged_parallel("X1 d g s vss sg13_lv_nmos w=1u l=0.13u m=2\n")


def test_sampled_header(tmp_path):
    nominal, sample = tmp_path / "nominal.spice", tmp_path / "sample.spice"
    nominal.write_text(".lib cornerMOSlv.lib mos_tt\n")
    sample.write_text(".lib cornerMOSlv.lib mos_tt_mismatch\n")
    assert not startup.sampled(nominal) and startup.sampled(sample)


def kit_header():
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (models / "models" / "cornerMOSlv.lib").is_file():
        pytest.fail(f"the kit's models are not under {models}")
    return models, (f".lib {models}/models/cornerMOSlv.lib mos_tt\n"
                    f".lib {models}/models/cornerCAP.lib cap_typ\n")


def solve_fingers(folder, netlist):
    models, header = kit_header()
    folder.mkdir()
    shutil.copyfile(models / ".spiceinit", folder / ".spiceinit")
    (folder / "fingers.inc").write_text(header + netlist)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", str(CASES / "startup_fingers.sp")], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:]
    values = rfmeas.read_printed(folder / "op.txt", ["i(vd)"])
    values.update(rfmeas.read_printed(folder / "ac.txt", ["gate_b", "drain_g"]))
    return values


def test_merged_fingers_solve_the_same(tmp_path):
    text = (CASES / "startup_fingers.spice").read_text()
    trimmed, _ = startup.without_shorted(text)
    merged, _ = startup.merged_parallel(trimmed)
    apart = solve_fingers(tmp_path / "apart", text)
    together = solve_fingers(tmp_path / "together", merged)
    for name, value in apart.items():
        assert together[name] == pytest.approx(value, rel=1e-6), name
    # six live fingers draw about 0.38 mA, and three without their m would draw half
    assert abs(apart["i(vd)"]) > 3e-4


# SEARCH TRACE

def write_trace(path, compares, samples, vdd=1.2):
    """A search trace with compares (time, env, hold, code) and samples (time, code)."""
    step = 20e-12
    time = np.arange(0, 1.2e-6, step)
    cmp_en, smp = np.zeros_like(time), np.zeros_like(time)
    env, hold = np.full_like(time, 0.70), np.full_like(time, 0.70)
    code = np.zeros_like(time, dtype=int)
    for start, env_level, hold_level, value in compares:
        window = (time >= start - 10e-9) & (time < start + 20e-9)
        env[window], hold[window], code[window] = env_level, hold_level, value
        cmp_en[(time >= start) & (time < start + 4e-9)] = vdd
    for start, value in samples:
        smp[(time >= start) & (time < start + 40e-9)] = vdd
        code[(time >= start - 30e-9) & (time < start + 40e-9)] = value
    columns = [time, cmp_en, smp, env, hold] + [vdd * ((code >> bit) & 1) for bit in range(5)]
    header = "time " + " ".join(startup.TRACE)
    np.savetxt(path, np.column_stack(columns), header=header, comments="")


def test_compare_levels_and_kept_codes(tmp_path):
    path = tmp_path / "trace.txt"
    write_trace(path, [(300e-9, 0.7031, 0.7002, 1), (500e-9, 0.6990, 0.7015, 2), (700e-9, 0.7100, 0.7040, 3)],
                [(50e-9, 0), (350e-9, 1), (900e-9, 3)])
    trace = startup.read_trace(path)
    starts, levels, codes = startup.compare_levels(trace, 1.2)
    assert np.allclose(starts, [300e-9, 500e-9, 700e-9], atol=21e-12)
    assert np.allclose(levels * 1000, [2.9, -2.5, 6.0], atol=1e-6)
    assert codes == [1, 2, 3]
    assert startup.kept_codes(trace, 1.2) == [1, 3]


def test_trace_without_compares_fails(tmp_path):
    path = tmp_path / "trace.txt"
    write_trace(path, [], [(50e-9, 0)])
    with pytest.raises(rfmeas.MeasurementError):
        startup.compare_levels(startup.read_trace(path), 1.2)


def test_kept_codes_note():
    assert startup.kept_note([3, 8, 12]) == "# kept_codes: 3 8 12"
    assert startup.kept_note([]) == "# kept_codes: none"


# GAIN PEAK OF THE CHOSEN CODE

def write_peak_sweep(path, peak, quality=6.0):
    """A forward sweep from 2.0 to 3.0 GHz of a tank whose gain peaks at peak."""
    freq = np.linspace(2.0e9, 3.0e9, 201)
    rfout = 2.0 / (1 + 1j * quality * (freq / peak - peak / freq))
    columns = [freq, rfout.real, rfout.imag]
    np.savetxt(path, np.column_stack(columns), header="frequency v(rfout) v(rfout)", comments="")


@pytest.mark.parametrize("peak", [2.44e9, 2.5400e9, 2.3172e9])
def test_peak_error_of_the_chosen_code(tmp_path, peak):
    path = tmp_path / startup.PEAK_SWEEP
    write_peak_sweep(path, peak)
    assert startup.peak_error(path) == pytest.approx(100 * (peak - 2.44e9) / 2.44e9, abs=1e-3)


@pytest.mark.parametrize("peak", [1.9e9, 3.2e9])
def test_peak_on_the_sweep_edge_fails(tmp_path, peak):
    path = tmp_path / startup.PEAK_SWEEP
    write_peak_sweep(path, peak)
    with pytest.raises(rfmeas.MeasurementError, match="edge"):
        startup.peak_error(path)


def test_small_signal_deck_writes_the_wide_sweep():
    text = (ROOT / "benches" / "startup" / "small_signal.sp").read_text().lower()
    match = re.search(r"^ac lin (\d+) (\S+) (\S+)\nwrdata " + re.escape(startup.PEAK_SWEEP) + r" v\(rfout\)\s*$",
                      text, re.MULTILINE)
    assert match, "no forward sweep written to the peak file"
    points, start, stop = int(match.group(1)), float(match.group(2)), float(match.group(3))
    assert start <= 0.9 * 2.44e9 and stop >= 1.1 * 2.44e9
    assert (stop - start) / (points - 1) <= 10e6
    # forward only: before the reverse run moves the source to the output
    assert match.start() < text.index("alter vin ac = 0")


# NOISE FIGURE

def small_signal_folder(folder, noise):
    for name, case in (("band_fwd.txt", "small_signal_fwd.txt"), ("band_rev.txt", "small_signal_rev.txt"),
                       ("noise.txt", noise)):
        shutil.copyfile(CASES / case, folder / name)
    return folder


# total^2 = 34, source^2 = 9 and load^2 = 16 at 290 K give F = 2, and 3.78 with the load counted
def test_noise_figure_leaves_the_load_out(tmp_path, monkeypatch):
    monkeypatch.setattr(startup, "simulate", lambda *arguments: None)
    monkeypatch.setenv("SIGNOFF_TEMP", "16.85")
    folder = small_signal_folder(tmp_path, "small_signal_noise.txt")
    s21_db, s11_db, _, nf_db = startup.small_signal(folder, 5)
    assert s21_db == pytest.approx(12.0412, abs=1e-4)
    assert s11_db == pytest.approx(-6.0206, abs=1e-4)
    assert nf_db == pytest.approx(3.0103, abs=1e-3)


def test_noise_without_the_load_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(startup, "simulate", lambda *arguments: None)
    monkeypatch.setenv("SIGNOFF_TEMP", "16.85")
    folder = small_signal_folder(tmp_path, "small_signal_noise_no_load.txt")
    with pytest.raises(rfmeas.MeasurementError, match="onoise_rload"):
        startup.small_signal(folder, 5)


def test_small_signal_deck_writes_the_load_noise():
    text = (ROOT / "benches" / "startup" / "small_signal.sp").read_text().lower()
    assert re.search(r"^rload\s+load\s+rfout\s+50\s*$", text, re.MULTILINE)
    assert re.search(r"^wrdata noise\.txt .*\bonoise_rload\b", text, re.MULTILINE)



# SHARED SEARCH RESULTS

def search_folder(top, bench, header_text="* tt\n.param vdd=1.2\n", netlist="* The cells of bench {bench}\nR1 a 0 1k\n"):
    folder = top / "spec" / bench / "tt"
    folder.mkdir(parents=True)
    (folder / "search.sp").write_text(SEARCH_DECK.read_text())
    (folder / "trimmed.spice").write_text(netlist.format(bench=bench))
    (folder / startup.LOGIC_COPY).write_text("logic\n")
    header = folder / "header.spice"
    header.write_text(header_text)
    return folder, header


def fake_simulate(calls):
    def simulate(folder, name, outputs):
        calls.append(Path(folder))
        for output in startup.SEARCH_OUTPUTS:
            (Path(folder) / output).write_text(f"{output} of {folder}\n")
    return simulate


def test_store_lies_in_the_configurations_run_folder(tmp_path):
    top = tmp_path / "build" / "signoff" / "osarel"
    assert startup.search_store(top / "spec" / "model" / "tt" / "transistors") == top / "search_store"
    fault = top / "faults" / "bank_cfix_size"
    assert startup.search_store(fault / "spec" / "startup" / "tt") == fault / "search_store"
    assert startup.search_store(tmp_path / "elsewhere") is None


def test_key_ignores_comments_and_follows_every_input(tmp_path, monkeypatch):
    first, header = search_folder(tmp_path, "startup")
    second, _ = search_folder(tmp_path, "model")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    key = startup.search_key(first)
    assert startup.search_key(second) == key
    for name, text in (("search.sp", SEARCH_DECK.read_text().replace("tran 10n 6.125u", "tran 10n 6.124u")),
                       ("trimmed.spice", "R1 a 0 1.1k\n"), (startup.LOGIC_COPY, "other logic\n")):
        changed, _ = search_folder(tmp_path / name, "model")
        (changed / name).write_text(text)
        assert startup.search_key(changed) != key, name
    header.write_text("* tt\n.param vdd=1.08\n")
    assert startup.search_key(first) != key


def test_second_run_of_the_same_inputs_takes_the_first_ones_results(tmp_path, monkeypatch):
    first, header = search_folder(tmp_path, "startup")
    second, _ = search_folder(tmp_path, "model")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    calls = []
    monkeypatch.setattr(startup, "simulate", fake_simulate(calls))
    assert startup.run_search(first) == first
    assert startup.run_search(second) == first
    assert calls == [first]
    assert (second / "search_trace.txt").read_text() == f"search_trace.txt of {first}\n"

    (second / "trimmed.spice").write_text("R1 a 0 2k\n")
    assert startup.run_search(second) == second
    assert calls == [first, second]


def test_failed_search_leaves_nothing_to_take(tmp_path, monkeypatch):
    first, header = search_folder(tmp_path, "startup")
    second, _ = search_folder(tmp_path, "model")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))

    def failing(folder, name, outputs):
        raise rfmeas.MeasurementError("no convergence")
    monkeypatch.setattr(startup, "simulate", failing)
    with pytest.raises(rfmeas.MeasurementError):
        startup.run_search(first)
    calls = []
    monkeypatch.setattr(startup, "simulate", fake_simulate(calls))
    assert startup.run_search(second) == second
    assert calls == [second]
