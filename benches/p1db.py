import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tools import rfmeas

POWERS_DBM = list(range(-40, -6, 2))
STEP = 40e-9
TONE = 2.44e9
WINDOW = 4e-9


def fundamental(time, voltage, end):
    last = (time >= end - WINDOW) & (time <= end)
    if np.count_nonzero(last) < 100:
        raise rfmeas.MeasurementError(f"too few points before {end * 1e9:g} ns in the last {WINDOW * 1e9:g} ns")
    t, v = time[last], voltage[last]
    product = v * np.exp(-2j * np.pi * TONE * t)
    integral = np.sum((product[1:] + product[:-1]) * np.diff(t)) / 2
    phasor = 2 * integral / (t[-1] - t[0])
    return abs(phasor)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    sweep = rfmeas.read_wrdata(folder / "p1db.txt", ["v(rfout)"])
    gains = []
    for step, pin in enumerate(POWERS_DBM):
        amplitude = fundamental(sweep.scale, sweep["v(rfout)"], (step + 1) * STEP)
        pout = 10 * np.log10(amplitude ** 2 / (2 * 50) / 1e-3)
        gains.append(pout - pin)
    gains = np.array(gains)
    small = gains[0]
    below = np.nonzero(gains <= small - 1)[0]
    if len(below) == 0:
        raise rfmeas.MeasurementError(f"gain never fell 1 dB up to {POWERS_DBM[-1]} dBm")
    index = below[0]
    x = np.array(POWERS_DBM[index - 1:index + 1], dtype=float)
    y = gains[index - 1:index + 1] - (small - 1)
    ip1db = x[0] - y[0] * (x[1] - x[0]) / (y[1] - y[0])
    print(f"gain_small_db = {small:.3f}")
    print(f"ip1db_dbm = {ip1db:.2f}")


if __name__ == "__main__":
    try:
        main()
    except rfmeas.MeasurementError as error:
        sys.exit(f"p1db: {error}")
