import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tools import rfmeas

CENTRE = 2.44e9
CODES = range(32)


def two_port(folder, band, detector, code):
    return rfmeas.s_from_runs(folder / f"{band}_fwd_{detector}_{code}.txt",
                              folder / f"{band}_rev_{detector}_{code}.txt", "v(rfin)", "v(rfout)")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    errors = {}
    k_least = []
    for detector in (0, 1):
        for code in CODES:
            freq, s = two_port(folder, "band", detector, code)
            peak, _, error = rfmeas.gain_peak(freq, s[:, 1, 0], CENTRE)
            errors[detector, code] = error

            for band in ("band", "wide"):
                freq, s = two_port(folder, band, detector, code)
                k, at = rfmeas.least_k(freq, s)
                k_least.append((k, at, detector, code))

    closest, best_code, _ = rfmeas.worst([abs(errors[0, code]) for code in CODES], "min")
    k_min, index, _ = rfmeas.worst([entry[0] for entry in k_least], "min")
    _, at, detector, code = k_least[index]
    shift = max(abs(errors[1, code] - errors[0, code]) for code in CODES)

    print(f"peak_err_pct = {closest:.4f}")
    print(f"best_code = {best_code}")
    print(f"k_min = {k_min:.4f}")
    print(f"k_min_freq_ghz = {at / 1e9:.4f}")
    print(f"k_min_code = {code}")
    print(f"k_min_detector = {detector}")
    print(f"detector_shift_pct = {shift:.4f}")
    for code in CODES:
        print(f"peak_err_pct_code{code} = {errors[0, code]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except rfmeas.MeasurementError as error:
        sys.exit(f"tuning: {error}")
