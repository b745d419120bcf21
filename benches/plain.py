import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches.startup import run as startup  # noqa: E402
from tools import rfmeas  # noqa: E402

CELL_INCLUDE = re.compile(r'^\s*\.include\s+"?\$ROOT/blocks/(?:lna_core|bias_mirror)\.sp"?\s*$', re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)\s*$")


def die(header, netlist, sampled_merge=None):
    """The sign-off netlist less its shorted dummies, with the fingers of each transistor merged
    at nominal devices. A sampled run keeps every finger, since each draws its own mismatch, except
    those of the devices on nets with the prefixes of sampled_merge."""
    text, _ = startup.without_shorted(netlist.read_text())
    if not startup.sampled(header):
        text, _ = startup.merged_parallel(text)
    elif sampled_merge:
        text, _ = startup.merged_parallel(text, sampled_merge)
    return text


def run_deck(deck_text, header, netlist_path):
    """The deck as the sign-off would run it, with the header and the trimmed netlist included
    after its title line."""
    # the netlist brings the cells, so the deck's own copies of them go, as under the sign-off
    lines = [line for line in deck_text.splitlines() if not CELL_INCLUDE.match(line)]
    lines = [line.replace("$ROOT", str(ROOT)) for line in lines]
    if not lines:
        raise rfmeas.MeasurementError("the deck is empty")
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist_path}"'] + lines[1:]) + "\n"


def figures(log):
    """Every line of the log that is a name and a number alone, as print writes it."""
    found = []
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found.append((match.group(1), match.group(2)))
    return found


def run_post(post):
    """Run a bench's post script from the project's root, pass its output on and return it."""
    result = subprocess.run([sys.executable, str(ROOT / post)], cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    if result.returncode != 0:
        raise rfmeas.MeasurementError(f"{post} failed: {result.stderr.strip()}")
    return result.stdout


def main():
    parser = argparse.ArgumentParser(description="A plain bench deck on the trimmed sign-off netlist")
    parser.add_argument("deck", type=Path)
    parser.add_argument("--post", type=Path, help="the bench's post script")
    parser.add_argument("--sampled-merge", nargs="+", metavar="PREFIX",
                        help="net prefixes of devices whose fingers are merged in a sampled run too")
    arguments = parser.parse_args()

    folder = Path(startup.setting("SIGNOFF_DIR"))
    header = Path(startup.setting("SIGNOFF_HEADER"))
    netlist = Path(startup.setting("SIGNOFF_NETLIST"))
    startup.check_netlist(netlist)

    (folder / "die.spice").write_text(die(header, netlist, arguments.sampled_merge))
    (folder / "run.sp").write_text(run_deck((ROOT / arguments.deck).read_text(), header, folder / "die.spice"))
    log = rfmeas.run_ngspice(folder / "run.sp", folder)
    printed = figures(log)
    for name, value in printed:
        print(f"{name} = {value}")

    if arguments.post:
        printed += figures(run_post(arguments.post))
    if not printed:
        raise rfmeas.MeasurementError(f"{arguments.deck} printed no figure")


if __name__ == "__main__":
    try:
        main()
    except (rfmeas.MeasurementError, OSError) as error:
        sys.exit(f"plain: {error}")
