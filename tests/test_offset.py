import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import offset  # noqa: E402
from tools.rfmeas import MeasurementError  # noqa: E402

HIGH = 1.2
CLOCK = 5e-9


# HELPERS

def ramp_record(straight, crossed, rate=0.1e6, start=-10e-3, compares=60):
    """A comparator record on a rising env - hold, with known straight and swapped thresholds.

    q follows the ideal decision of each compare until the next clock edge. swap is high on
    every second compare and changes between compares, as in the offset bench.
    """
    step = 10e-12
    time = np.arange(0, (compares + 1) * CLOCK, step)
    difference = start + rate * time
    phase = np.floor(time / CLOCK).astype(int)
    clock = np.where((time % CLOCK) < CLOCK / 2, HIGH, 0.0)
    swap = np.where(np.floor(time / CLOCK + 0.25).astype(int) % 2 == 1, HIGH, 0.0)
    at_edge = start + rate * phase * CLOCK
    decision = np.where(phase % 2 == 0, at_edge > straight, at_edge < crossed)
    q = np.where(decision, HIGH, 0.0)
    hold = np.full_like(time, 0.8)
    return time, hold + difference, hold, q, clock, swap


def measure(record):
    return offset.offsets(*offset.compares(*record, HIGH))


# THRESHOLDS

@pytest.mark.parametrize("straight, crossed", [(3e-3, -1e-3), (-1e-3, 3e-3), (2e-3, -2e-3)])
def test_known_thresholds_in_both_orders(straight, crossed):
    found_straight, found_crossed, signed, keep = measure(ramp_record(straight, crossed))
    resolution = 2 * 0.1e6 * CLOCK
    assert found_straight == pytest.approx(straight, abs=resolution)
    assert found_crossed == pytest.approx(crossed, abs=resolution)
    assert signed == pytest.approx(0.5 * (straight - crossed), abs=resolution)
    assert keep == pytest.approx(max(straight, crossed), abs=resolution)


def test_offset_sign_follows_the_straight_threshold():
    _, _, high, _ = measure(ramp_record(4e-3, -4e-3))
    _, _, low, _ = measure(ramp_record(-4e-3, 4e-3))
    assert high == pytest.approx(4e-3, abs=1e-3)
    assert low == pytest.approx(-4e-3, abs=1e-3)


def test_ramp_that_never_crosses_fails():
    with pytest.raises(MeasurementError, match="does not cross"):
        measure(ramp_record(50e-3, -1e-3))


def test_decisions_that_change_twice_fail():
    time, env, hold, q, clock, swap = ramp_record(0.0, 0.0)
    phase = np.floor(time / CLOCK).astype(int)
    q = np.where((phase % 2 == 0) & (phase > 50), 0.0, q)
    with pytest.raises(MeasurementError, match="more than once"):
        measure((time, env, hold, q, clock, swap))


def test_record_without_clock_fails():
    time, env, hold, q, clock, swap = ramp_record(0.0, 0.0)
    with pytest.raises(MeasurementError, match="no rising edge"):
        measure((time, env, hold, q, np.zeros_like(clock), swap))


# POST SCRIPT

def run_post(folder):
    environment = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(HIGH), "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, str(ROOT / "benches" / "offset.py")], env=environment,
                          capture_output=True, text=True)


def test_missing_record_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "offset.txt" in result.stderr


def test_garbled_record_fails(tmp_path):
    (tmp_path / "offset.txt").write_text("time v(xcore.env) v(xcore.hold)\n0 0.8 nonsense\n")
    assert run_post(tmp_path).returncode != 0
