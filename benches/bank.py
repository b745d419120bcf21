import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tools import rfmeas

CENTRE = 2.44e9
CODES = range(32)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    capacitance = []
    quality = []
    for code in CODES:
        sweep = rfmeas.read_wrdata(folder / f"bank_{code}.txt", ["v(d)"])
        impedance = complex(rfmeas.value_at(sweep.scale, sweep["v(d)"], CENTRE))
        admittance = 1 / impedance
        capacitance.append(admittance.imag / (2 * math.pi * CENTRE))
        quality.append(admittance.imag / admittance.real)

    steps = [capacitance[code] - capacitance[code - 1] for code in CODES if code > 0]
    step_min, step_min_code, _ = rfmeas.worst(steps, "min")
    step_max, _, _ = rfmeas.worst(steps, "max")
    q_min, q_min_code, _ = rfmeas.worst(quality, "min")
    unit = (capacitance[31] - capacitance[0]) / 31

    print(f"c_code0_ff = {capacitance[0] * 1e15:.2f}")
    print(f"c_code31_ff = {capacitance[31] * 1e15:.2f}")
    print(f"step_mean_ff = {unit * 1e15:.3f}")
    print(f"step_min_ff = {step_min * 1e15:.3f}")
    print(f"step_min_code = {step_min_code + 1}")
    print(f"step_max_ff = {step_max * 1e15:.3f}")
    print(f"dnl_max_lsb = {max(abs(step / unit - 1) for step in steps):.3f}")
    print(f"q_min = {q_min:.2f}")
    print(f"q_min_code = {q_min_code}")


if __name__ == "__main__":
    try:
        main()
    except rfmeas.MeasurementError as error:
        sys.exit(f"bank: {error}")
