import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches.startup import run as startup  # noqa: E402
from tools import rfmeas  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")


def corner_gains(folder):
    """Gain at 2.44 GHz of every code, from a startup run's all-codes sweep."""
    return [startup.gain_at_centre(folder / f"code_{code}.txt") for code in startup.CODES]


def chosen_code(folder):
    return int(rfmeas.read_printed(folder / "command.log", ["code"], comments=True)["code"])


def best_fixed(gains):
    """The one code whose worst loss over the corners is least, and that loss.

    gains maps a corner to its list of gains by code."""
    worst = [max(max(values) - values[code] for values in gains.values()) for code in startup.CODES]
    code = min(startup.CODES, key=lambda index: worst[index])
    return code, worst[code]


def table(run):
    """The chosen code's loss at each corner against the best fixed code's, as Markdown."""
    gains, chosen = {}, {}
    for corner in CORNERS:
        folder = Path(run) / "spec" / "startup" / corner
        gains[corner] = corner_gains(folder)
        chosen[corner] = chosen_code(folder)
    fixed, fixed_worst = best_fixed(gains)
    lines = [f"| Corner | Chosen code | Loss | Best code | Loss of fixed code {fixed} |",
             "|---|---|---|---|---|"]
    for corner in CORNERS:
        values = gains[corner]
        top = max(values)
        lines.append(f"| {corner} | {chosen[corner]} | {top - values[chosen[corner]]:.3f} dB | "
                     f"{values.index(top)} | {top - values[fixed]:.3f} dB |")
    search_worst = max(max(gains[c]) - gains[c][chosen[c]] for c in CORNERS)
    lines.append("")
    lines.append(f"Worst loss over the corners: {search_worst:.3f} dB for the search, "
                 f"{fixed_worst:.3f} dB for code {fixed}, the best single fixed code.")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Search loss against the best single fixed code")
    parser.add_argument("run", type=Path, help="a sign-off run folder, such as build/signoff/osarel")
    arguments = parser.parse_args()
    print(table(arguments.run))


if __name__ == "__main__":
    try:
        main()
    except (rfmeas.MeasurementError, OSError) as error:
        sys.exit(f"fixed_code: {error}")
