import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "convergence"))
import plain  # noqa: E402
from tools.rfmeas import MeasurementError  # noqa: E402


# FIGURE COMPARISON

def compare(tmp_path, reference, candidate):
    first, second = tmp_path / "reference.log", tmp_path / "candidate.log"
    first.write_text(reference)
    second.write_text(candidate)
    return subprocess.run([sys.executable, str(ROOT / "convergence" / "figures.py"), str(first), str(second)],
                          capture_output=True, text=True)


def test_figures_within_the_limit_pass(tmp_path):
    result = compare(tmp_path, "hold_err_mv = 1.5432\nenv_v = 0.77668\n", "hold_err_mv = 1.5445\nenv_v = 0.77670\n")
    assert result.returncode == 0, result.stderr


def test_volt_figure_is_judged_in_millivolts(tmp_path):
    result = compare(tmp_path, "env_v = 0.77668\n", "env_v = 0.77781\n")
    assert result.returncode != 0
    assert "env_v moved by +1.130 mV" in result.stderr


def test_other_units_and_counts_are_not_judged(tmp_path):
    result = compare(tmp_path, "offset_mv = -4.208\nslope_mv_db = 16.17\ndeck_cpu_s = 87.8\n",
                     "offset_mv = -4.245\nslope_mv_db = 16.20\ndeck_cpu_s = 33.3\n")
    assert result.returncode == 0, result.stderr


def test_missing_voltage_figure_fails(tmp_path):
    result = compare(tmp_path, "offset_mv = -4.208\nkeep_mv = 4.9\n", "offset_mv = -4.208\n")
    assert result.returncode != 0
    assert "keep_mv is missing" in result.stderr


def test_log_without_figures_fails(tmp_path):
    result = compare(tmp_path, "ngspice failed\n", "offset_mv = -4.208\n")
    assert result.returncode != 0
    assert "holds no figures" in result.stderr


# DECK VARIANTS

DECK = """Title line
R1 a 0 1k
.option reltol=1e-3 method=trap

.control
tran 10p 1n
.endc
.end"""


def test_empty_setting_leaves_the_header_numerics():
    lines = plain.variant(DECK, "")
    assert not any(line.startswith(".option") for line in lines)
    assert lines[0] == "Title line"


def test_setting_replaces_the_option_line():
    assert ".option reltol=1e-4 method=trap" in plain.variant(DECK, "reltol=1e-4 method=trap")


def test_deck_setting_kept_and_step_counts_asked_for():
    lines = plain.variant(DECK, None)
    assert ".option reltol=1e-3 method=trap" in lines
    assert lines.index("rusage tranpoints accept rejected traniter") == lines.index(".endc") - 1


def test_deck_with_two_option_lines_fails():
    with pytest.raises(MeasurementError, match="2 .option lines"):
        plain.variant(DECK.replace(".control", ".option gmin=1e-15\n.control"), "")


def test_step_replaces_the_maximum_step():
    lines = plain.variant(DECK.replace("tran 10p 1n", "tran 10p 1n 0 40p"), "", "25p")
    assert "tran 10p 1n 0 25p" in lines


def test_step_without_a_maximum_step_fails():
    with pytest.raises(MeasurementError, match="0 tran lines"):
        plain.variant(DECK, "", "25p")
