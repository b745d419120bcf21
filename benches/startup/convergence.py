import argparse
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from benches.startup import run as startup  # noqa: E402
from tools import rfmeas  # noqa: E402

NUMERICS = re.compile(r"^\* NUMERICS\n(?:\*.*\n)*(\.option .*)\n", re.MULTILINE)


def numerics_line(deck):
    match = NUMERICS.search(deck)
    if match is None:
        raise rfmeas.MeasurementError("the search deck has no .option line under its NUMERICS heading")
    return match.group(1)


TRAN = re.compile(r"^(tran \S+ \S+ 0 )(\S+)$", re.MULTILINE)


def variant(deck, setting, step=None):
    """The search deck with the option line of its NUMERICS section replaced, and its maximum time
    step if step is given. An empty setting leaves the sign-off header's numerics in force."""
    if setting is not None:
        line = numerics_line(deck)
        deck = deck.replace(line, f".option {setting}" if setting else "* header numerics", 1)
    if step is not None:
        if len(TRAN.findall(deck)) != 1:
            raise rfmeas.MeasurementError("the search deck has no single tran line with a maximum step")
        deck = TRAN.sub(lambda match: match.group(1) + step, deck)
    return deck


def run_variant(folder, setting, step):
    folder.mkdir(parents=True, exist_ok=True)
    startup.prepare(folder)
    deck = (folder / "search.sp").read_text()
    (folder / "search.sp").write_text(variant(deck, setting, step))
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    code, end = startup.search(folder)
    stop = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (stop.ru_utime + stop.ru_stime) - (start.ru_utime + start.ru_stime)
    print(f"code = {code}")
    print(f"search_end_us = {end * 1e6:.3f}")
    print(f"search_cpu_s = {cpu:.1f}")


def compare(reference, candidate, high):
    """Largest change of env minus hold over the compares, in mV, and whether the kept codes and
    the compares' codes agree."""
    first, second = startup.read_trace(reference), startup.read_trace(candidate)
    _, levels_ref, codes_ref = startup.compare_levels(first, high)
    _, levels, codes = startup.compare_levels(second, high)
    kept_ref, kept = startup.kept_codes(first, high), startup.kept_codes(second, high)
    same = int(codes_ref == codes and kept_ref == kept)
    count = min(len(levels_ref), len(levels))
    worst = float(np.max(np.abs(levels_ref[:count] - levels[:count]))) * 1000 if count else float("nan")
    return worst, same, len(levels_ref), len(levels), kept_ref, kept


def main():
    parser = argparse.ArgumentParser(description="Convergence run of the start-up search deck")
    sub = parser.add_subparsers(dest="action", required=True)
    run = sub.add_parser("run", help="run the search deck with other numerics, in SIGNOFF_DIR")
    run.add_argument("--options", default=None,
                     help="the .option settings; empty for the sign-off header's own, none for the deck's")
    run.add_argument("--step", default=None, help="the maximum time step, none for the deck's")
    check = sub.add_parser("compare", help="compare the traces of two finished runs")
    check.add_argument("reference", type=Path)
    check.add_argument("candidate", type=Path)
    check.add_argument("--vdd", type=float, required=True)
    arguments = parser.parse_args()

    if arguments.action == "run":
        run_variant(Path(startup.setting("SIGNOFF_DIR")), arguments.options, arguments.step)
        return
    worst, same, count_ref, count, kept_ref, kept = compare(arguments.reference, arguments.candidate, arguments.vdd)
    print(f"compares_reference = {count_ref}")
    print(f"compares_candidate = {count}")
    print(f"compare_diff_max_mv = {worst:.4f}")
    print(f"kept_same = {same}")
    print(f"# kept codes, reference: {' '.join(map(str, kept_ref)) or 'none'}")
    print(f"# kept codes, candidate: {' '.join(map(str, kept)) or 'none'}")


if __name__ == "__main__":
    try:
        main()
    except (rfmeas.MeasurementError, OSError) as error:
        sys.exit(f"convergence: {error}")
