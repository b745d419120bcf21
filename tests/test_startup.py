import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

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

