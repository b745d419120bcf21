import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RUNNER = Path("benches") / "logic" / "run.py"
CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"


# HELPERS

def run_benches(root, output, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(output))
    return subprocess.run([sys.executable, str(RUNNER), *arguments], cwd=root, env=environment,
                          capture_output=True, text=True)


def figures(result):
    found = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\d+)", line.strip())
        assert match, f"unexpected line {line!r}"
        found[match.group(1)] = int(match.group(2))
    return found


def patched_copy(destination, patch):
    for folder in ("rtl", "benches/logic"):
        shutil.copytree(ROOT / folder, destination / folder)
    result = subprocess.run(["patch", "-p1", "--batch", "-i", str(patch)], cwd=destination,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return destination


# BENCHES

def test_design_passes(tmp_path):
    result = run_benches(ROOT, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result) == {"failures": 0, "unknown_outputs": 0}


def test_single_compare_fault_is_caught(tmp_path):
    copy = patched_copy(tmp_path / "copy", FAULTS / "logic_single_compare.patch")
    result = run_benches(copy, tmp_path / "out")
    assert result.returncode == 0, result.stderr
    assert figures(result)["failures"] > 0


def test_unreset_output_is_caught(tmp_path):
    copy = patched_copy(tmp_path / "copy", CASES / "logic_swap_not_reset.patch")
    result = run_benches(copy, tmp_path / "out")
    assert result.returncode == 0, result.stderr
    assert figures(result)["unknown_outputs"] > 0


def test_top_output_left_unknown_is_caught(tmp_path):
    copy = patched_copy(tmp_path / "copy", CASES / "logic_top_done_open.patch")
    result = run_benches(copy, tmp_path / "out")
    assert result.returncode == 0, result.stderr
    assert figures(result)["unknown_outputs"] > 0
    assert "UNKNOWN" in (tmp_path / "out" / "logic_top_reset.log").read_text()


def test_early_release_is_caught(tmp_path):
    copy = patched_copy(tmp_path / "copy", CASES / "logic_sync_one_flop.patch")
    result = run_benches(copy, tmp_path / "out")
    assert result.returncode == 0, result.stderr
    assert figures(result)["failures"] > 0
    assert "FAIL" in (tmp_path / "out" / "logic_top_reset.log").read_text()


# RUNNER FAILURES

def test_broken_rtl_fails(tmp_path):
    result = run_benches(ROOT, tmp_path, "--rtl", str(CASES / "logic_syntax_error.sv"))
    assert result.returncode != 0
    assert "failures = 0" not in result.stdout
    assert "unknown_outputs = 0" not in result.stdout


def test_missing_rtl_fails(tmp_path):
    result = run_benches(ROOT, tmp_path, "--rtl", str(tmp_path / "absent.sv"))
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_simulator_fails(tmp_path):
    python = Path(sys.executable).resolve()
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "python3").symlink_to(python)
    environment = dict(os.environ, PATH=str(tools), SIGNOFF_DIR=str(tmp_path / "out"))
    result = subprocess.run([str(python), str(RUNNER)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "iverilog" in result.stderr


def test_missing_figure_line_fails(tmp_path):
    copy = patched_copy(tmp_path / "copy", CASES / "logic_reset_no_figure.patch")
    result = run_benches(copy, tmp_path / "out")
    assert result.returncode != 0
    assert result.stdout == ""
