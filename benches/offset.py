import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tools import rfmeas

CARRIER = 1 / 2.44e9
READ_BEFORE = 0.2e-9
LATCH_SETTLE = 3e-9  # from a compare's clock edge to a settled q


def threshold(difference, decision, rising):
    """Level of difference where decision changes, midway between the highest miss and the lowest hit.

    The compares may come in any order of difference. With rising, the hit is decision 1, else
    decision 0.
    """
    order = np.argsort(difference, kind="stable")
    difference, decision = np.asarray(difference)[order], np.asarray(decision)[order]
    hits = decision if rising else ~decision
    if hits.all() or not hits.any():
        raise rfmeas.MeasurementError("the range of compared levels does not cross the comparator's threshold")
    first = int(np.argmax(hits))
    if not hits[first:].all():
        raise rfmeas.MeasurementError("the decisions change more than once over the compared levels")
    return 0.5 * (difference[first - 1] + difference[first])


def compares(time, env, hold, q, clock, swap, high):
    """env - hold, the decision and the swap state of every compare.

    A compare's difference is taken over the carrier period before its clock edge, and its
    decision from q just before the next clock edge, where the latch still holds it. The last
    compare is read at the end of the record, if that comes late enough for the latch.
    """
    starts = rfmeas.rising_edges(time, clock, high / 2)
    ends = list(starts[1:] - READ_BEFORE)
    if time[-1] >= starts[-1] + LATCH_SETTLE:
        ends.append(time[-1])
    difference, decision, swapped = [], [], []
    for start, end in zip(starts, ends):
        difference.append(rfmeas.mean_before(time, env, start, CARRIER)
                          - rfmeas.mean_before(time, hold, start, CARRIER))
        decision.append(np.interp(end, time, q) > high / 2)
        swapped.append(np.interp(start, time, swap) > high / 2)
    return np.array(difference), np.array(decision), np.array(swapped)


def detector_slope(time, env, amplitude, clock, high):
    """Slope of env against the tone level in dB, from the level at each compare."""
    starts = rfmeas.rising_edges(time, clock, high / 2)
    level_db = 20 * np.log10(np.interp(starts, time, amplitude))
    if np.ptp(level_db) <= 0:
        raise rfmeas.MeasurementError("the tone level is the same at every compare")
    level_env = [rfmeas.mean_before(time, env, start, CARRIER) for start in starts]
    return np.polyfit(level_db, level_env, 1)[0]


def offsets(difference, decision, swapped):
    """Straight and swapped thresholds of env - hold, the signed offset and the keep level."""
    straight = threshold(difference[~swapped], decision[~swapped], rising=True)
    crossed = threshold(difference[swapped], decision[swapped], rising=False)
    return straight, crossed, 0.5 * (straight - crossed), max(straight, crossed)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = rfmeas.read_wrdata(folder / "offset.txt",
                              ["v(xcore.env)", "v(xcore.hold)", "v(q)", "v(cmp_en)", "v(swap)", "v(am)"])
    time = data.scale
    env, hold, amplitude = data["v(xcore.env)"], data["v(xcore.hold)"], data["v(am)"]
    high = float(os.environ["SIGNOFF_VDD"])
    difference, decision, swapped = compares(time, env, hold, data["v(q)"], data["v(cmp_en)"],
                                             data["v(swap)"], high)
    straight, crossed, offset, keep = offsets(difference, decision, swapped)

    slope = detector_slope(time, env, amplitude, data["v(cmp_en)"], high)
    print(f"threshold_mv = {1000 * straight:.3f}")
    print(f"threshold_swap_mv = {1000 * crossed:.3f}")
    print(f"offset_mv = {1000 * offset:.3f}")
    print(f"keep_mv = {1000 * keep:.3f}")
    print(f"slope_mv_db = {1000 * slope:.2f}")
    print(f"keep_db = {keep / slope:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (rfmeas.MeasurementError, KeyError, ValueError) as error:
        sys.exit(f"offset: {error}")
