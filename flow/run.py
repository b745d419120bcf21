import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
TIMING = FLOW / "timing.tcl"
PLATFORM = "ihp-sg13g2"
DESIGN = "osarel_logic"
CORNERS = ("slow", "fast")
THREADS = 2
FLOW_FOLDERS = ("logs", "objects", "reports", "results")

SLACK = re.compile(r"^slack (setup|hold) (\S+) (\S+)$", re.MULTILINE)
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", re.MULTILINE)
ROUTED = "[INFO DRT-0198] Complete detail routing."

# OpenSTA reports a corner without any timed path as 1e30 s.
NO_PATH_NS = 1e6


class FlowError(Exception):
    pass


# PARSERS

def parse_slack(text):
    found = {}
    for kind, corner, value in SLACK.findall(text):
        if (kind, corner) in found:
            raise FlowError(f"the timing report gives {kind} slack at {corner} twice")
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"unreadable {kind} slack at {corner}: {value!r}") from None
        if not math.isfinite(slack) or abs(slack) >= NO_PATH_NS:
            raise FlowError(f"no timed path for {kind} at {corner} ({value})")
        found[(kind, corner)] = slack
    missing = [f"{kind} at {corner}" for kind in ("setup", "hold") for corner in CORNERS
               if (kind, corner) not in found]
    if missing:
        raise FlowError(f"the timing report lacks the slack for {', '.join(missing)}")
    setup = min(found[("setup", corner)] for corner in CORNERS)
    hold = min(found[("hold", corner)] for corner in CORNERS)
    return setup, hold


# The router prints its count after every iteration, and the last one is what it left.
def parse_violations(text):
    counts = VIOLATIONS.findall(text)
    if not counts or ROUTED not in text:
        raise FlowError("the detailed routing log has no final count of violations")
    if not counts[-1].isdigit():
        raise FlowError(f"unreadable count of violations: {counts[-1]!r}")
    return int(counts[-1])


# FLOW

def work_folder(given):
    folder = given or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise FlowError("no work folder: name one, or run under signoff, which sets SIGNOFF_DIR")
    folder = Path(folder).resolve()
    if folder == ROOT or folder in ROOT.parents:
        raise FlowError(f"{folder} holds the source tree")
    if ROOT in folder.parents and folder.relative_to(ROOT).parts[0] != "build":
        raise FlowError(f"{folder} lies in the source tree outside build/")
    return folder


def flow_makefile():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise FlowError("FLOW_HOME is not set")
    makefile = Path(home) / "Makefile"
    if not makefile.is_file():
        raise FlowError(f"no flow Makefile at {makefile}")
    return makefile


def make(makefile, folder, target, log, *settings):
    program = shutil.which("make")
    if program is None:
        raise FlowError("make is not on PATH")
    command = [program, "-f", str(makefile), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}",
               f"NUM_CORES={THREADS}", *settings, target]
    with log.open("w") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"make {target} exited {result.returncode}, see {log}")


def read_log(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def main():
    parser = argparse.ArgumentParser(description="Peak-search logic through the stock OpenROAD flow")
    parser.add_argument("folder", nargs="?", help="work folder (default $SIGNOFF_DIR)")
    arguments = parser.parse_args()

    folder = work_folder(arguments.folder)
    makefile = flow_makefile()
    folder.mkdir(parents=True, exist_ok=True)
    for name in FLOW_FOLDERS:
        shutil.rmtree(folder / name, ignore_errors=True)

    # The flow's "run" target pipes OpenROAD through tee and loses its exit code, so a
    # failed timing read shows up as missing slack lines instead.
    make(makefile, folder, "finish", folder / "flow.log")
    make(makefile, folder, "run", folder / "timing.log", f"RUN_SCRIPT={TIMING}")

    setup, hold = parse_slack(read_log(folder / "timing.log"))
    logs = folder / "logs" / PLATFORM / DESIGN / "base"
    violations = parse_violations(read_log(logs / "5_2_route.log"))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {usage.ru_utime + usage.ru_stime:.0f} s of CPU time, {THREADS} threads", file=sys.stderr)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        sys.exit(f"flow: {error}")
