import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tools import rfmeas

CARRIER = 1 / 2.44e9


def threshold(difference, decision, rising):
    """Level of difference where decision changes, midway between the last miss and the first hit.

    difference must be in increasing order. With rising, the hit is decision 1, else decision 0.
    """
    hits = decision if rising else ~decision
    if hits.all() or not hits.any():
        raise rfmeas.MeasurementError("the ramp does not cross the comparator's threshold")
    first = int(np.argmax(hits))
    if not hits[first:].all():
        raise rfmeas.MeasurementError("the decisions change more than once along the ramp")
    return 0.5 * (difference[first - 1] + difference[first])


def compares(time, env, hold, q, clock, swap, high):
    """env - hold, the decision and the swap state of every compare.

    A compare's difference is taken over the carrier period before its clock edge, and its
    decision from q just before the next clock edge, where the latch still holds it.
    """
    starts = rfmeas.rising_edges(time, clock, high / 2)
    difference, decision, swapped = [], [], []
    for start, following in zip(starts[:-1], starts[1:]):
        difference.append(rfmeas.mean_before(time, env, start, CARRIER)
                          - rfmeas.mean_before(time, hold, start, CARRIER))
        decision.append(np.interp(following - 0.2e-9, time, q) > high / 2)
        swapped.append(np.interp(start, time, swap) > high / 2)
    return np.array(difference), np.array(decision), np.array(swapped)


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

    # detector slope over the ramp, env against tone level in dB
    ramp = (time > 200e-9) & (time < 920e-9)
    level_db = 20 * np.log10(amplitude[ramp])
    slope = np.polyfit(level_db, env[ramp], 1)[0]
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
