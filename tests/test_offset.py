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


def approximation_record(straight, crossed, first_step=12e-3, compares=10, tail=CLOCK):
    """A comparator record whose levels move by successive approximation, as in the offset bench.

    Each compare has its own level of env - hold, set as the compare before it ends, and
    q holds its ideal decision from 1 ns after the edge. Straight and swapped compares
    alternate, each kind with its own level, whose step halves every second compare.
    """
    step = 10e-12
    edges = CLOCK * np.arange(1, compares + 1)
    time = np.arange(0, edges[-1] + tail, step)
    levels, decisions, own = [], [], [0.0, 0.0]
    for index in range(compares):
        kind, size = index % 2, first_step / 2 ** (index // 2)
        level = own[kind]
        decision = level > straight if kind == 0 else level < crossed
        levels.append(level)
        decisions.append(decision)
        own[kind] += (-size if decision else size) if kind == 0 else (size if decision else -size)
    current = np.clip(np.floor((time + CLOCK / 2) / CLOCK).astype(int) - 1, 0, compares - 1)
    setting = np.clip(np.searchsorted(edges + CLOCK / 2, time, side="right"), 0, compares - 1)
    latched = np.searchsorted(edges + 1e-9, time, side="right") - 1
    difference = np.array(levels)[setting]
    q = np.where(latched >= 0, np.array(decisions)[np.clip(latched, 0, None)], False)
    clock = np.where((time >= CLOCK) & ((time % CLOCK) < CLOCK / 2), HIGH, 0.0)
    swap = np.where(current % 2 == 1, HIGH, 0.0)
    hold = np.full_like(time, 0.8)
    return time, hold + difference, hold, np.where(q, HIGH, 0.0), clock, swap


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


# SUCCESSIVE APPROXIMATION

@pytest.mark.parametrize("straight, crossed", [(3.2e-3, -1.3e-3), (-4.1e-3, 5.3e-3), (-13.6e-3, 12.2e-3)])
def test_approximated_thresholds(straight, crossed):
    found_straight, found_crossed, signed, _ = measure(approximation_record(straight, crossed))
    resolution = 0.5 * 12e-3 / 2 ** 3
    assert found_straight == pytest.approx(straight, abs=resolution)
    assert found_crossed == pytest.approx(crossed, abs=resolution)
    assert signed == pytest.approx(0.5 * (straight - crossed), abs=resolution)


def test_threshold_beyond_the_approximation_fails():
    with pytest.raises(MeasurementError, match="does not cross"):
        measure(approximation_record(30e-3, 0.0))


def test_threshold_takes_levels_in_any_order():
    difference = np.array([4e-3, -8e-3, 2e-3, -1e-3, 1e-3])
    decision = np.array([True, False, True, False, True])
    assert offset.threshold(difference, decision, rising=True) == pytest.approx(0.0)
    assert offset.threshold(difference, ~decision, rising=False) == pytest.approx(0.0)


def test_hit_below_a_miss_fails():
    difference = np.array([4e-3, -8e-3, 2e-3, -1e-3, 1e-3])
    decision = np.array([True, True, True, False, True])
    with pytest.raises(MeasurementError, match="more than once"):
        offset.threshold(difference, decision, rising=True)


def test_last_compare_read_at_the_end_of_the_record():
    difference, _, _ = offset.compares(*approximation_record(2e-3, -2e-3, tail=CLOCK), HIGH)
    assert len(difference) == 10


def test_last_compare_left_out_before_the_latch_settles():
    difference, _, _ = offset.compares(*approximation_record(2e-3, -2e-3, tail=1e-9), HIGH)
    assert len(difference) == 9


# DETECTOR SLOPE

def test_detector_slope_from_the_levels_at_the_compares():
    time, env, hold, _, clock, _ = approximation_record(2e-3, -2e-3)
    amplitude = 10 ** ((env - hold) / 0.016 / 20)
    assert offset.detector_slope(time, env, amplitude, clock, HIGH) == pytest.approx(0.016)


def test_detector_slope_without_a_level_change_fails():
    time, env, _, _, clock, _ = approximation_record(2e-3, -2e-3)
    with pytest.raises(MeasurementError, match="same at every compare"):
        offset.detector_slope(time, env, np.ones_like(time), clock, HIGH)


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
