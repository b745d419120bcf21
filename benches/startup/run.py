import os
import re
import resource
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from tools import rfmeas

DECKS = ROOT / "benches" / "startup"
LOGIC = ROOT / "build" / "logic" / "peak_search_cosim.vvp"
LOGIC_COPY = "peak_search_cosim.vvp"
CENTRE = 2.44e9
CODES = range(32)
SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


# RUN FOLDER

def check_netlist(path):
    if not path.is_file():
        raise rfmeas.MeasurementError(f"the sign-off netlist {path} is missing")
    defined = {name.lower() for name in SUBCIRCUIT.findall(path.read_text())}
    for cell in ("lna_core", "bias_mirror"):
        if cell not in defined:
            raise rfmeas.MeasurementError(f"the sign-off netlist {path} does not define {cell}, "
                                          f"and the decks take it from there alone")


def stage_logic(folder, logic=LOGIC):
    # ngspice lowercases sim_args, so d_cosim gets a lowercase name relative to the run folder
    if not logic.is_file():
        raise rfmeas.MeasurementError(f"{logic} is missing (make logic)")
    shutil.copyfile(logic, folder / LOGIC_COPY)


def setting(name):
    if not os.environ.get(name):
        raise rfmeas.MeasurementError(f"{name} is not set (the bench runs under signoff)")
    return os.environ[name]


def prepare(folder):
    netlist = Path(setting("SIGNOFF_NETLIST"))
    header = Path(setting("SIGNOFF_HEADER"))
    check_netlist(netlist)
    stage_logic(folder)
    (folder / "startup.inc").write_text(
        "* Written by benches/startup/run.py for this run\n"
        f'.include "{header}"\n'
        f'.include "{netlist}"\n'
        f'.include "{ROOT / "blocks" / "osarel.sp"}"\n')
    for name in ("search.sp", "all_codes.sp", "small_signal.sp"):
        shutil.copyfile(DECKS / name, folder / name)


def simulate(folder, name, outputs):
    rfmeas.run_ngspice(folder / f"{name}.sp", folder, outputs)


# SEARCH

def search(folder):
    simulate(folder, "search", ["search_end.txt"])
    bits = [f"c{bit}_end" for bit in range(5)]
    end = rfmeas.read_printed(folder / "search_end.txt", ["time_end", "done_end"] + bits)
    high = float(setting("SIGNOFF_VDD")) / 2
    if end["done_end"] < high:
        raise rfmeas.MeasurementError("the search did not finish (done is low at the end)")
    return sum(1 << bit for bit, name in enumerate(bits) if end[name] > high), end["time_end"]


# EVERY CODE

def gain_at_centre(path):
    sweep = rfmeas.read_wrdata(path, ["v(rfout)"])
    return float(rfmeas.db(2 * rfmeas.value_at(sweep.scale, sweep["v(rfout)"], CENTRE)))


def every_code(folder):
    outputs = [f"code_{code}.txt" for code in CODES]
    simulate(folder, "all_codes", outputs)
    return [gain_at_centre(folder / name) for name in outputs]


# CHOSEN CODE

def small_signal(folder, code):
    (folder / "code.inc").write_text(f"* Written by benches/startup/run.py from the search\n.param code = {code}\n")
    simulate(folder, "small_signal", ["band_fwd.txt", "band_rev.txt", "noise.txt"])
    freq, s = rfmeas.s_from_runs(folder / "band_fwd.txt", folder / "band_rev.txt", "v(rfin)", "v(rfout)")
    s21_db = float(rfmeas.db(rfmeas.value_at(freq, s[:, 1, 0], CENTRE)))
    s11_db, _, s11_freq = rfmeas.worst(rfmeas.db(s[:, 0, 0]), "max", freq)

    noise = rfmeas.read_wrdata(folder / "noise.txt", ["onoise_spectrum", "onoise_rsrc", "onoise_rload"])
    kelvin = float(setting("SIGNOFF_TEMP")) + 273.15
    nf = rfmeas.noise_figure(noise["onoise_spectrum"], noise["onoise_rsrc"], noise["onoise_rload"], kelvin)
    nf_db = float(rfmeas.value_at(noise.scale, nf, CENTRE))
    return s21_db, s11_db, s11_freq, nf_db


def main():
    folder = Path(setting("SIGNOFF_DIR"))
    prepare(folder)

    # ngspice runs as a child process, so its CPU time is the children's
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    code, search_end = search(folder)
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    search_cpu = (end.ru_utime + end.ru_stime) - (start.ru_utime + start.ru_stime)

    gains = every_code(folder)
    best, best_code, _ = rfmeas.worst(gains, "max")
    s21_db, s11_db, s11_freq, nf_db = small_signal(folder, code)

    print(f"code = {code}")
    print(f"best_code = {best_code}")
    print(f"s21_db = {s21_db:.3f}")
    print(f"s21_best_db = {best:.3f}")
    print(f"cal_loss_db = {best - gains[code]:.3f}")
    print(f"nf_db = {nf_db:.3f}")
    print(f"s11_db = {s11_db:.3f}")
    print(f"s11_worst_freq_ghz = {s11_freq / 1e9:.4f}")
    print(f"search_cpu_s = {search_cpu:.1f}")
    print(f"search_end_us = {search_end * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (rfmeas.MeasurementError, OSError) as error:
        sys.exit(f"startup: {error}")
