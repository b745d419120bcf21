import fcntl
import hashlib
import os
import re
import resource
import shutil
import sys
from pathlib import Path

import numpy as np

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


def instance_nets(fields):
    """Nets of an X line: the fields between the name and the first key=value, less the model."""
    end = next((i for i, field in enumerate(fields) if "=" in field), len(fields))
    return fields[1:end - 1]


def without_shorted(text):
    """The netlist less the instances whose every terminal is on one net.

    Such a device (a dummy tied wholly to vss) adds nothing to any node's equation, but the
    simulator still evaluates it at every Newton step. Returns the text and the count dropped.
    """
    kept, dropped = [], 0
    lines = text.splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0][0] in "Xx":
            if index + 1 < len(lines) and lines[index + 1].startswith("+"):
                raise rfmeas.MeasurementError(f"instance {fields[0]} continues on the next line")
            nets = instance_nets(fields)
            if len(nets) >= 2 and len(set(nets)) == 1:
                dropped += 1
                continue
        kept.append(line)
    return "\n".join(kept) + "\n", dropped


MULTIPLIED = ("sg13_lv_nmos", "sg13_lv_pmos")


def merged_parallel(text, prefixes=None):
    """The netlist with the identical fingers of each kit transistor as one instance with m.

    The extraction gives every finger of a device its own instance, with the same nets, size and
    junctions. The kit's transistor scales its currents and charges by m exactly, so at nominal
    devices the merged netlist solves the same equations at about a third of the device
    evaluations. Mismatch is drawn per instance, so a sampled run keeps the fingers apart.
    With prefixes, only instances with a net that begins with one of them are merged.
    Returns the text and the count of instances removed.
    """
    first, count = {}, {}
    prefixes = tuple(prefixes) if prefixes is not None else None
    lines = text.splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields or fields[0][0] not in "Xx":
            continue
        nets = instance_nets(fields)
        model = fields[len(nets) + 1] if len(fields) > len(nets) + 1 else ""
        if model not in MULTIPLIED:
            continue
        if prefixes is not None and not any(net.startswith(prefixes) for net in nets):
            continue
        if any(field.lower().startswith("m=") for field in fields):
            raise rfmeas.MeasurementError(f"instance {fields[0]} already carries m")
        key = tuple(fields[1:])
        first.setdefault(key, index)
        count[key] = count.get(key, 0) + 1
    keep = {index: count[key] for key, index in first.items()}
    merged = []
    for index, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0][0] in "Xx" and tuple(fields[1:]) in first:
            if index not in keep:
                continue
            if keep[index] > 1:
                line = f"{line} m={keep[index]}"
        merged.append(line)
    return "\n".join(merged) + "\n", len(lines) - len(merged)


def sampled(header):
    """True when the header draws mismatch (the kit's *_mismatch corner sections)."""
    return "_mismatch" in header.read_text()


def prepare(folder):
    netlist = Path(setting("SIGNOFF_NETLIST"))
    header = Path(setting("SIGNOFF_HEADER"))
    check_netlist(netlist)
    stage_logic(folder)
    trimmed, _ = without_shorted(netlist.read_text())
    if not sampled(header):
        trimmed, _ = merged_parallel(trimmed)
    (folder / "trimmed.spice").write_text(trimmed)
    (folder / "startup.inc").write_text(
        "* Written by benches/startup/run.py for this run: the sign-off netlist less its shorted\n"
        "* dummies, with parallel fingers merged at nominal devices\n"
        f'.include "{header}"\n'
        f'.include "{folder / "trimmed.spice"}"\n'
        f'.include "{ROOT / "blocks" / "osarel.sp"}"\n')
    for name in ("search.sp", "all_codes.sp", "small_signal.sp"):
        shutil.copyfile(DECKS / name, folder / name)


def simulate(folder, name, outputs):
    rfmeas.run_ngspice(folder / f"{name}.sp", folder, outputs)


# SEARCH

# The startup and model benches run this very search at each corner. The first run of a sign-off
# keeps its results in the configuration's run folder, keyed by every file that the deck reads,
# and a later run with the same inputs takes them from there.
SEARCH_OUTPUTS = ("search_end.txt", "search_trace.txt", "search.log")
INCLUDE = re.compile(r'^\s*\.(?:include|lib)\s+"?([^"\s]+)"?', re.IGNORECASE | re.MULTILINE)


def search_inputs(folder):
    """Every file that the search deck reads, in a fixed order: the deck, the sign-off header and
    the files that it includes, the netlist, the wrapper and the logic."""
    header = Path(setting("SIGNOFF_HEADER"))
    included = [Path(name) for name in INCLUDE.findall(header.read_text())]
    return ([folder / "search.sp", header] + included
            + [folder / "trimmed.spice", ROOT / "blocks" / "osarel.sp", folder / LOGIC_COPY])


def search_key(folder):
    """Digest of the search's inputs. Comment lines are left out, since the sign-off names the
    bench in the netlist's first line."""
    digest = hashlib.sha256()
    for path in search_inputs(folder):
        lines = path.read_bytes().splitlines(keepends=True)
        digest.update(b"".join(line for line in lines if not line.startswith(b"*")))
        digest.update(b"\0")
    return digest.hexdigest()[:24]


def search_store(folder):
    """The store of finished searches in the configuration's run folder, which the sign-off empties
    at every run, or None outside a sign-off run folder."""
    parts = Path(folder).resolve().parts
    if "spec" not in parts:
        return None
    top = len(parts) - 1 - parts[::-1].index("spec")
    return Path(*parts[:top]) / "search_store"


def run_search(folder):
    """Simulate the search deck, or take the results of an earlier run of the same inputs. Returns
    the folder whose run the results come from."""
    store = search_store(folder)
    if store is None:
        simulate(folder, "search", SEARCH_OUTPUTS[:2])
        return folder
    store.mkdir(parents=True, exist_ok=True)
    key = search_key(folder)
    kept = store / key
    with open(store / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (kept / "source").is_file():
            for name in SEARCH_OUTPUTS:
                shutil.copyfile(kept / name, folder / name)
            return Path((kept / "source").read_text())
        simulate(folder, "search", SEARCH_OUTPUTS[:2])
        partial = store / f"{key}.partial"
        shutil.rmtree(partial, ignore_errors=True)
        partial.mkdir()
        for name in SEARCH_OUTPUTS:
            shutil.copyfile(folder / name, partial / name)
        (partial / "source").write_text(str(folder))
        partial.rename(kept)
    return folder


def search(folder):
    source = run_search(folder)
    if Path(source) != Path(folder):
        print(f"# search results of {source}, which ran the same deck, netlist, header and logic")
    bits = [f"c{bit}_end" for bit in range(5)]
    end = rfmeas.read_printed(folder / "search_end.txt", ["time_end", "done_end"] + bits)
    high = float(setting("SIGNOFF_VDD")) / 2
    if end["done_end"] < high:
        raise rfmeas.MeasurementError("the search did not finish (done is low at the end)")
    return sum(1 << bit for bit, name in enumerate(bits) if end[name] > high), end["time_end"]


# SEARCH TRACE

TRACE = ["v(cmp_en)", "v(smp)", "v(xdut.xcore.env)", "v(xdut.xcore.hold)"] + [f"v(c{bit})" for bit in range(5)]
CARRIER = 1 / CENTRE


def code_at(trace, time, high):
    return sum(1 << bit for bit in range(5)
               if rfmeas.value_at(trace.scale, trace[f"v(c{bit})"], time) > high / 2)


def compare_levels(trace, high):
    """env minus hold over the carrier period before each rise of cmp_en, and the code then."""
    starts = rfmeas.rising_edges(trace.scale, trace["v(cmp_en)"], high / 2)
    env, hold = trace["v(xdut.xcore.env)"], trace["v(xdut.xcore.hold)"]
    levels = [rfmeas.mean_before(trace.scale, env, start, CARRIER)
              - rfmeas.mean_before(trace.scale, hold, start, CARRIER) for start in starts]
    return np.array(starts), np.array(levels), [code_at(trace, start, high) for start in starts]


def kept_codes(trace, high):
    """Codes whose SAMPLE cycles follow their compares: every rise of smp after the first, which
    starts the tracking of code 0."""
    samples = rfmeas.rising_edges(trace.scale, trace["v(smp)"], high / 2)
    return [code_at(trace, start, high) for start in samples[1:]]


def kept_note(codes):
    return f"# kept_codes: {' '.join(map(str, codes)) or 'none'}"


def read_trace(path, names=TRACE):
    """The search trace, with the repeated time points that the event-driven devices add (several
    solutions at one instant) cut to the last solution at each instant."""
    trace = rfmeas.read_wrdata(path, names)
    time = trace.scale
    if np.any(np.diff(time) < 0):
        raise rfmeas.MeasurementError(f"{path}: time runs backwards")
    keep = np.append(np.diff(time) > 0, True)
    trace.scale = time[keep]
    trace.vectors = {name: values[keep] for name, values in trace.vectors.items()}
    return trace


# EVERY CODE

def gain_at_centre(path):
    sweep = rfmeas.read_wrdata(path, ["v(rfout)"])
    return float(rfmeas.db(2 * rfmeas.value_at(sweep.scale, sweep["v(rfout)"], CENTRE)))


def every_code(folder):
    outputs = [f"code_{code}.txt" for code in CODES]
    simulate(folder, "all_codes", outputs)
    return [gain_at_centre(folder / name) for name in outputs]


# CHOSEN CODE

PEAK_SWEEP = "peak_fwd.txt"


def small_signal(folder, code):
    (folder / "code.inc").write_text(f"* Written by benches/startup/run.py from the search\n.param code = {code}\n")
    simulate(folder, "small_signal", ["band_fwd.txt", PEAK_SWEEP, "band_rev.txt", "noise.txt"])
    freq, s = rfmeas.s_from_runs(folder / "band_fwd.txt", folder / "band_rev.txt", "v(rfin)", "v(rfout)")
    s21_db = float(rfmeas.db(rfmeas.value_at(freq, s[:, 1, 0], CENTRE)))
    s11_db, _, s11_freq = rfmeas.worst(rfmeas.db(s[:, 0, 0]), "max", freq)

    noise = rfmeas.read_wrdata(folder / "noise.txt", ["onoise_spectrum", "onoise_rsrc", "onoise_rload"])
    kelvin = float(setting("SIGNOFF_TEMP")) + 273.15
    nf = rfmeas.noise_figure(noise["onoise_spectrum"], noise["onoise_rsrc"], noise["onoise_rload"], kelvin)
    nf_db = float(rfmeas.value_at(noise.scale, nf, CENTRE))
    return s21_db, s11_db, s11_freq, nf_db


def peak_error(path):
    """Signed distance of the gain peak from 2.44 GHz in percent, from the wide forward sweep. A
    peak on the sweep's edge raises, since its true place is unknown."""
    sweep = rfmeas.read_wrdata(path, ["v(rfout)"])
    if sweep.scale_name != "frequency":
        raise rfmeas.MeasurementError(f"{path}: the scale is {sweep.scale_name}, not frequency")
    return rfmeas.gain_peak(sweep.scale, 2 * sweep["v(rfout)"], CENTRE)[2]


def main():
    folder = Path(setting("SIGNOFF_DIR"))
    prepare(folder)

    # ngspice runs as a child process, so its CPU time is the children's
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    code, search_end = search(folder)
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    kept = kept_codes(read_trace(folder / "search_trace.txt"), float(setting("SIGNOFF_VDD")))
    search_cpu = (end.ru_utime + end.ru_stime) - (start.ru_utime + start.ru_stime)

    gains = every_code(folder)
    best, best_code, _ = rfmeas.worst(gains, "max")
    s21_db, s11_db, s11_freq, nf_db = small_signal(folder, code)
    peak_err = peak_error(folder / PEAK_SWEEP)

    print(f"code = {code}")
    print(f"best_code = {best_code}")
    print(f"s21_db = {s21_db:.3f}")
    print(f"s21_best_db = {best:.3f}")
    print(f"cal_loss_db = {best - gains[code]:.3f}")
    print(f"cal_peak_err_pct = {peak_err:.3f}")
    print(f"nf_db = {nf_db:.3f}")
    print(f"s11_db = {s11_db:.3f}")
    print(f"s11_worst_freq_ghz = {s11_freq / 1e9:.4f}")
    print(f"search_cpu_s = {search_cpu:.1f}")
    print(f"search_end_us = {search_end * 1e6:.3f}")
    print(f"kept_count = {len(kept)}")
    print(kept_note(kept))


if __name__ == "__main__":
    try:
        main()
    except (rfmeas.MeasurementError, OSError) as error:
        sys.exit(f"startup: {error}")
