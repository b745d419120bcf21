import argparse
import os
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches import plain as bench  # noqa: E402
from benches.startup.convergence import TRAN  # noqa: E402
from tools import rfmeas  # noqa: E402

STATISTICS = {"Transient timepoints": "time_points", "Accepted timepoints": "accepted_points",
              "Rejected timepoints": "rejected_points", "Transient iterations": "iterations"}
STATISTIC = re.compile(r"^\s*(" + "|".join(STATISTICS) + r")\s*=\s*(\d+)\s*$")


def setting(name):
    if not os.environ.get(name):
        raise rfmeas.MeasurementError(f"{name} is not set (the bench runs under signoff)")
    return os.environ[name]


def variant(deck, options, step=None):
    """The deck with its one .option line replaced, and its maximum time step if step is given.
    An empty setting leaves the sign-off header's numerics in force."""
    lines = deck.splitlines()
    found = [index for index, line in enumerate(lines) if line.lower().startswith(".option")]
    if len(found) != 1:
        raise rfmeas.MeasurementError(f"the deck has {len(found)} .option lines, not one")
    if options is not None:
        lines[found[0]] = f".option {options}" if options else "* header numerics"
    if step is not None:
        trans = [index for index, line in enumerate(lines) if TRAN.match(line.strip())]
        if len(trans) != 1:
            raise rfmeas.MeasurementError(f"the deck has {len(trans)} tran lines with a maximum step, not one")
        lines[trans[0]] = TRAN.sub(lambda match: match.group(1) + step, lines[trans[0]].strip())

    # time step counts, printed after the deck's own figures
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(ends) != 1:
        raise rfmeas.MeasurementError(f"the deck has {len(ends)} .endc lines, not one")
    lines.insert(ends[0], "rusage tranpoints accept rejected traniter")
    return lines


def main():
    parser = argparse.ArgumentParser(description="A plain bench deck run with other numerics")
    parser.add_argument("deck", type=Path)
    parser.add_argument("--options", default=None,
                        help="the .option settings; empty for the sign-off header's own, none for the deck's")
    parser.add_argument("--step", default=None, help="the maximum time step, none for the deck's")
    parser.add_argument("--post", type=Path, help="the bench's post script")
    arguments = parser.parse_args()

    folder = Path(setting("SIGNOFF_DIR"))
    lines = variant((ROOT / arguments.deck).read_text(), arguments.options, arguments.step)

    # the deck on the same trimmed netlist as the sign-off's runs of it
    header, netlist = Path(setting("SIGNOFF_HEADER")), Path(setting("SIGNOFF_NETLIST"))
    (folder / "die.spice").write_text(bench.die(header, netlist))
    (folder / "run.sp").write_text(bench.run_deck("\n".join(lines) + "\n", header, folder / "die.spice"))

    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = rfmeas.run_ngspice(folder / "run.sp", folder)
    stop = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name, value in bench.figures(log):
        print(f"{name} = {value}")
    counts = {}
    for line in log.splitlines():
        match = STATISTIC.match(line)
        if match:
            counts[STATISTICS[match.group(1)]] = int(match.group(2))
    missing = set(STATISTICS.values()) - set(counts)
    if missing:
        raise rfmeas.MeasurementError(f"the log has no {', '.join(sorted(missing))}")
    if arguments.post:
        bench.run_post(arguments.post)
    cpu = (stop.ru_utime + stop.ru_stime) - (start.ru_utime + start.ru_stime)
    for name, count in counts.items():
        print(f"{name} = {count}")
    print(f"deck_cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (rfmeas.MeasurementError, OSError) as error:
        sys.exit(f"plain: {error}")
