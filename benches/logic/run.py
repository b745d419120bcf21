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

BENCHES = {
    "failures": ("logic_search", [BENCH / "detector_model.sv", BENCH / "peak_search_tb.sv"]),
    "unknown_outputs": ("logic_reset", [BENCH / "peak_search_reset_tb.sv"]),
}


class BenchError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def compile_bench(rtl, sources, output):
    command = [tool("iverilog"), "-g2012", "-o", str(output), str(rtl)] + [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not output.is_file():
        raise BenchError(f"iverilog failed on {output.name} (exit {result.returncode}):\n{result.stdout}{result.stderr}")


# The figure must be the last line the bench prints. vvp reports runtime
# errors on stdout too, so anything after the figure fails the run.
def run_bench(image, figure, log):
    result = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp exited {result.returncode} on {image.name}, see {log}")
    lines = [line for line in result.stdout.splitlines() if line.strip()]
    if not lines:
        raise BenchError(f"{image.name} printed nothing, see {log}")
    match = re.fullmatch(rf"{figure} = (\d+)", lines[-1].strip())
    if match is None:
        raise BenchError(f"{image.name} ended without a '{figure} = N' line, see {log}")
    return int(match.group(1))


def main():
    parser = argparse.ArgumentParser(description="Icarus benches of the peak-search logic")
    parser.add_argument("--rtl", type=Path, default=RTL, help="peak_search source to test")
    arguments = parser.parse_args()

    rtl = arguments.rtl.resolve()
    if not rtl.is_file():
        raise BenchError(f"no RTL file at {rtl}")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)

    figures = {}
    for figure, (stem, sources) in BENCHES.items():
        image = folder / f"{stem}.vvp"
        if image.exists():
            image.unlink()
        compile_bench(rtl, sources, image)
        figures[figure] = run_bench(image, figure, folder / f"{stem}.log")

    for figure, value in figures.items():
        print(f"{figure} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        sys.exit(f"logic: {error}")
