import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "logic"
RTL = ROOT / "rtl" / "peak_search.sv"
TOP_RTL = [ROOT / "rtl" / "reset_synchroniser.sv", ROOT / "rtl" / "osarel_logic.sv"]
FIGURES = ("failures", "unknown_outputs")

# image, top module, testbench sources, figures printed last in this order
BENCHES = [
    ("logic_search", "peak_search_tb", [BENCH / "detector_model.sv", BENCH / "peak_search_tb.sv"],
     ["failures"]),
    ("logic_reset", "peak_search_reset_tb", [BENCH / "peak_search_reset_tb.sv"], ["unknown_outputs"]),
    ("logic_top_reset", "osarel_logic_reset_tb", TOP_RTL + [BENCH / "osarel_logic_reset_tb.sv"],
     ["failures", "unknown_outputs"]),
]


class BenchError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def compile_bench(rtl, top, sources, output):
    command = [tool("iverilog"), "-g2012", "-s", top, "-o", str(output), str(rtl)]
    command += [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not output.is_file():
        raise BenchError(f"iverilog failed on {output.name} (exit {result.returncode}):\n{result.stdout}{result.stderr}")


# The figures must be the last lines the bench prints. vvp reports runtime
# errors on stdout too, so anything after them fails the run.
def run_bench(image, figures, log):
    result = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp exited {result.returncode} on {image.name}, see {log}")
    lines = [line.strip() for line in result.stdout.splitlines() if line.strip()]
    if len(lines) < len(figures):
        raise BenchError(f"{image.name} printed too little, see {log}")
    values = {}
    for figure, line in zip(figures, lines[-len(figures):]):
        match = re.fullmatch(rf"{figure} = (\d+)", line)
        if match is None:
            raise BenchError(f"{image.name} ended without a '{figure} = N' line, see {log}")
        values[figure] = int(match.group(1))
    return values


def main():
    parser = argparse.ArgumentParser(description="Icarus benches of the peak-search logic")
    parser.add_argument("--rtl", type=Path, default=RTL, help="peak_search source to test")
    arguments = parser.parse_args()

    rtl = arguments.rtl.resolve()
    if not rtl.is_file():
        raise BenchError(f"no RTL file at {rtl}")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)

    # Each figure adds up over the benches that print it.
    figures = dict.fromkeys(FIGURES, 0)
    for stem, top, sources, printed in BENCHES:
        image = folder / f"{stem}.vvp"
        if image.exists():
            image.unlink()
        compile_bench(rtl, top, sources, image)
        for figure, value in run_bench(image, printed, folder / f"{stem}.log").items():
            figures[figure] += value

    for figure, value in figures.items():
        print(f"{figure} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        sys.exit(f"logic: {error}")
