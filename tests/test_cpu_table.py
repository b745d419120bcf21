import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "tools" / "cpu_table.py"


def run(runs, phases=None):
    arguments = [sys.executable, str(TOOL), str(runs)] + (["--phases", str(phases)] if phases else [])
    return subprocess.run(arguments, capture_output=True, text=True, timeout=60)


def tool_run(folder, tool, start, seconds):
    folder.mkdir(parents=True, exist_ok=True)
    command, log = folder / f"{tool}.log.cmd", folder / f"{tool}.log"
    command.write_text("cd x && ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(command, (start, start))
    os.utime(log, (start + seconds, start + seconds))


@pytest.fixture
def runs(tmp_path):
    top = tmp_path / "signoff"
    tool_run(top / "osarel" / "spec" / "startup" / "tt", "command", 1000, 300)
    tool_run(top / "osarel" / "spec" / "startup" / "ss_hot", "command", 1000, 420)
    tool_run(top / "osarel" / "spec" / "offset" / "tt_sample_1", "run", 1000, 4)
    tool_run(top / "osarel" / "spec" / "offset" / "tt_sample_2", "run", 1000, 6)
    tool_run(top / "osarel" / "spec" / "offset" / "tt_sample_2", "post", 1006, 1)
    tool_run(top / "core" / "cells" / "lna_core", "extract", 1000, 30)
    return top


def rows(text):
    return {tuple(cell.strip() for cell in line.strip("|").split("|")) for line in text.splitlines()
            if line.startswith("|")}


def test_runs_are_grouped_by_bench_and_corner(runs):
    result = run(runs)
    assert result.returncode == 0, result.stderr
    table = rows(result.stdout)
    assert ("osarel", "rows", "startup", "tt", "1", "300") in table
    assert ("osarel", "rows", "startup", "ss_hot", "1", "420") in table
    assert ("osarel", "rows", "offset", "tt samples", "2", "10") in table
    assert ("osarel", "rows", "offset (post)", "tt samples", "0", "1") in table
    assert ("core", "rows", "layout checks (extract)", "lna_core", "1", "30") in table
    assert ("total of the runs", "", "", "", "", "761") in table


def test_phases_are_summed(runs, tmp_path):
    phases = tmp_path / "cpu"
    phases.mkdir()
    (phases / "build.time").write_text("10.5 1.5 13.0\n")
    (phases / "tests.time").write_text("Command exited with non-zero status 1\n30 2 40\n")
    result = run(runs, phases)
    assert result.returncode == 0, result.stderr
    table = rows(result.stdout)
    assert ("build", "12", "13") in table and ("tests", "32", "40") in table
    assert ("total", "44", "53") in table


def test_unfinished_run_fails(runs):
    (runs / "osarel" / "spec" / "startup" / "tt" / "command.log").unlink()
    result = run(runs)
    assert result.returncode != 0 and "did not finish" in result.stderr


@pytest.mark.parametrize("record", ["", "12.0 1.0\n", "a b c\n"])
def test_garbled_phase_record_fails(runs, tmp_path, record):
    phases = tmp_path / "cpu"
    phases.mkdir()
    (phases / "build.time").write_text(record)
    assert run(runs, phases).returncode != 0


def test_empty_tree_fails(tmp_path):
    assert run(tmp_path).returncode != 0
