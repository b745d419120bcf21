import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
SCALE_MV = {"_mv": 1.0, "_v": 1000.0}


def read(path):
    figures = {}
    for line in Path(path).read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise ValueError(f"{path} holds no figures")
    return figures


def scale(name):
    """mV per unit of a voltage figure, or None for a figure in other units."""
    return next((factor for suffix, factor in SCALE_MV.items() if name.endswith(suffix)), None)


def main():
    parser = argparse.ArgumentParser(description="Figures of a plain deck against its reference run")
    parser.add_argument("reference", type=Path, help="command.log of the reference run")
    parser.add_argument("candidate", type=Path, help="command.log of the run under test")
    parser.add_argument("--within", type=float, default=0.1, help="largest change of a voltage figure, mV")
    arguments = parser.parse_args()

    reference, candidate = read(arguments.reference), read(arguments.candidate)
    failed = []
    print(f"{'figure':24} {'reference':>12} {'candidate':>12} {'change_mv':>10}")
    for name in list(reference) + [name for name in candidate if name not in reference]:
        factor = scale(name)
        if name not in reference or name not in candidate:
            if factor is not None:
                failed.append(f"{name} is missing from one run")
            continue
        first, second = reference[name], candidate[name]
        change = f"{factor * (second - first):+.3f}" if factor is not None else ""
        print(f"{name:24} {first:12.4f} {second:12.4f} {change:>10}")
        if factor is not None and abs(factor * (second - first)) > arguments.within:
            failed.append(f"{name} moved by {factor * (second - first):+.3f} mV")
    if failed:
        sys.exit("figures: " + "; ".join(failed) + f" (limit {arguments.within} mV)")
    print(f"every voltage figure within {arguments.within} mV")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"figures: {error}")
