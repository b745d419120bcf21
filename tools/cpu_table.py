import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

SAMPLE = re.compile(r"^(.*)_sample_(\d+)$")


class TableError(Exception):
    pass


def run_seconds(command):
    """Seconds from a tool's command file, written as it starts, to its log's last write."""
    log = command.with_suffix("")
    if not log.is_file():
        raise TableError(f"{command} has no log beside it (the run did not finish)")
    return log.stat().st_mtime - command.stat().st_mtime


def key_of(relative):
    """(configuration, part, bench, corner, sampled) of a run folder, from its place in the tree."""
    parts = relative.parts
    configuration, rest = parts[0], list(parts[1:])
    part = "rows"
    if "faults" in rest:
        index = rest.index("faults")
        part = f"fault {rest[index + 1]}" if index + 1 < len(rest) else "fault"
        rest = rest[index + 2:]
    if "spec" in rest:
        rest = rest[rest.index("spec") + 1:]
        if len(rest) < 2:
            raise TableError(f"{relative}: a bench run lies outside BENCH/CORNER")
        bench, folder = rest[0], rest[1]
        match = SAMPLE.match(folder)
        return configuration, part, bench, match.group(1) if match else folder, bool(match)
    if "cells" in rest:
        return configuration, part, "layout checks", rest[rest.index("cells") + 1], False
    return configuration, part, "/".join(rest) or "top", "", False


def collect(top):
    groups = defaultdict(lambda: [0, 0.0])
    commands = sorted(top.rglob("*.log.cmd"))
    if not commands:
        raise TableError(f"no tool runs under {top}")
    for command in commands:
        configuration, part, bench, corner, sampled = key_of(command.parent.relative_to(top))
        tool = command.name[:-len(".log.cmd")]
        name = bench if tool in ("run", "command") else f"{bench} ({tool})"
        entry = groups[(configuration, part, name, corner + (" samples" if sampled else ""))]
        entry[1] += run_seconds(command)
        if tool in ("run", "command", "extract"):
            entry[0] += 1
    return groups


def read_phases(folder):
    phases = []
    for path in sorted(folder.glob("*.time")):
        # GNU time writes a line on a failed command's exit status before its own
        lines = [line for line in path.read_text().splitlines() if line.strip()]
        fields = lines[-1].split() if lines else []
        if len(fields) != 3:
            raise TableError(f"{path}: expected user, system and elapsed seconds")
        user, system, elapsed = map(float, fields)
        phases.append((path.stem, user + system, elapsed))
    return phases


def main():
    parser = argparse.ArgumentParser(description="CPU table of a sign-off run")
    parser.add_argument("runs", type=Path, help="build/signoff, which holds a folder a configuration")
    parser.add_argument("--phases", type=Path, help="folder of GNU time records, PHASE.time")
    arguments = parser.parse_args()

    groups = collect(arguments.runs)
    print("| Configuration | Part | Bench | Corner | Runs | Seconds |")
    print("|---|---|---|---|---|---|")
    total = 0.0
    for (configuration, part, bench, corner), (runs, seconds) in sorted(groups.items()):
        total += seconds
        print(f"| {configuration} | {part} | {bench} | {corner} | {runs} | {seconds:.0f} |")
    print(f"| total of the runs | | | | | {total:.0f} |")
    if arguments.phases:
        phases = read_phases(arguments.phases)
        if not phases:
            raise TableError(f"no GNU time records in {arguments.phases}")
        print()
        print("| Phase | CPU seconds | Wall seconds |")
        print("|---|---|---|")
        for name, cpu, wall in phases:
            print(f"| {name} | {cpu:.0f} | {wall:.0f} |")
        print(f"| total | {sum(cpu for _, cpu, _ in phases):.0f} | {sum(wall for _, _, wall in phases):.0f} |")


if __name__ == "__main__":
    try:
        main()
    except (TableError, OSError, ValueError) as error:
        sys.exit(f"cpu_table: {error}")
