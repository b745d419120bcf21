import argparse
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from benches.startup import run as startup  # noqa: E402
from model import fit  # noqa: E402
from tools import rfmeas  # noqa: E402

DECKS = ROOT / "benches" / "model"
OSDI = ROOT / "build" / "model" / "osarel.osdi"
CENTRE = fit.CENTRE
CODES = range(32)
SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+lna_core\s+(.*)$", re.IGNORECASE)

# inner nets of the extracted core that the block simulations reach
PROBED = ("env", "hold", "xdet_fs", "xdet_gf")

# the comparator's own nets carry this prefix in the extracted core
COMPARATOR_PREFIX = "xcmp_"
COMPARATOR_PORTS = ("env", "hold", "swap", "cmp_en", "det_en", "q", "vdd", "vss")
COMPARATOR_DEVICES = 40  # fewer means that the prefix no longer finds the comparator


# env windows closer than this have settled, and the last one is the level. At ff_cold env still
# creeps up by 0.02 to 0.03 mV a window, a drift that no exponential fits, and 0.05 mV lies well
# inside the envelope run's own numerical error.
SETTLED = 5e-5


class ModelError(Exception):
    pass


def setting(name):
    if not os.environ.get(name):
        raise ModelError(f"{name} is not set (the bench runs under signoff)")
    return os.environ[name]


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# NETLISTS

def core_lines(netlist):
    """The lines of the extracted lna_core subcircuit, from .subckt to .ends."""
    lines = netlist.read_text().splitlines()
    start = next((i for i, line in enumerate(lines) if SUBCIRCUIT.match(line)), None)
    if start is None:
        raise ModelError(f"the sign-off netlist {netlist} does not define lna_core")
    end = next((i for i in range(start + 1, len(lines)) if lines[i].lower().startswith(".ends")), None)
    if end is None:
        raise ModelError(f"lna_core in {netlist} has no .ends")
    return lines[start:end + 1]


def nets_of(fields):
    """Nets of an X line: the fields between the name and the first key=value, less the model."""
    end = next((i for i, field in enumerate(fields) if "=" in field), len(fields))
    return fields[1:end - 1]


def probe_core(lines):
    """lna_core_probe: the extracted core with its inner nets env, hold, fs and gf as ports, and
    a 0 V source (vtail) in the drains of the detector's tail."""
    body = []
    tails = 0
    for line in lines[1:-1]:
        fields = line.split()
        nets = nets_of(fields) if fields and fields[0][0] == "X" else []
        if nets[1:2] == ["vbd"] and "xdet_fs" in (nets[0], nets[2]):
            # the extraction may name either end of a finger its drain
            fields[1 if nets[0] == "xdet_fs" else 3] = "xdet_tail"
            line = " ".join(fields)
            tails += 1
        body.append(line)
    if tails == 0:
        raise ModelError("the extracted core has no detector tail (drain xdet_fs, gate vbd)")
    known = {net for line in body if line[:1] in "XC" for net in line.split()[1:] if "=" not in net}
    missing = [net for net in PROBED if net not in known]
    if missing:
        raise ModelError(f"the extracted core has no net {', '.join(missing)}")
    ports = SUBCIRCUIT.match(lines[0]).group(1)
    return ([f".subckt lna_core_probe {ports} {' '.join(PROBED)}"] + body
            + ["Vtail xdet_fs xdet_tail 0", ".ends lna_core_probe"])


def cut_comparator(lines):
    """The comparator's devices and wiring, cut from the extracted core.

    A device belongs to it when one of its nets carries the comparator's prefix. A wiring
    capacitor between a comparator net and a net outside goes to vss, so every comparator net
    keeps its load.
    """
    inside = set(COMPARATOR_PORTS)
    kept = []
    for line in lines[1:-1]:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0][0] == "X":
            nets = nets_of(fields)
            if any(net.startswith(COMPARATOR_PREFIX) for net in nets):
                outside = [net for net in nets if not net.startswith(COMPARATOR_PREFIX) and net not in inside]
                if outside:
                    raise ModelError(f"comparator device {fields[0]} reaches {', '.join(outside)}")
                kept.append(line)
        elif fields[0][0] == "C":
            a, b = fields[1], fields[2]
            if a.startswith(COMPARATOR_PREFIX) or b.startswith(COMPARATOR_PREFIX):
                a = a if a.startswith(COMPARATOR_PREFIX) or a in inside else "vss"
                b = b if b.startswith(COMPARATOR_PREFIX) or b in inside else "vss"
                if a != b:
                    kept.append(" ".join([fields[0], a, b] + fields[3:]))
    devices = sum(1 for line in kept if line.startswith("X"))
    if devices < COMPARATOR_DEVICES:
        raise ModelError(f"only {devices} comparator devices found in the extracted core")
    return [f".subckt comparator {' '.join(COMPARATOR_PORTS)}"] + kept + [".ends comparator"]


def prepare(folder):
    netlist = Path(setting("SIGNOFF_NETLIST"))
    header = Path(setting("SIGNOFF_HEADER"))
    startup.check_netlist(netlist)
    if not OSDI.is_file():
        raise ModelError(f"{OSDI} is missing (make model)")

    # Every deck of a sample reads this one netlist and places the core before the mirror, since
    # the kit draws mismatch per device in netlist order and a sample must be one die.
    die = folder / "die.spice"
    trimmed, _ = startup.without_shorted(netlist.read_text())
    die.write_text(trimmed)
    lines = core_lines(die)
    note = "* Written by benches/model/run.py for this run\n"
    (folder / "blocks.inc").write_text(
        note + f'.include "{header}"\n.include "{die}"\n' + "\n".join(probe_core(lines)) + "\n")
    (folder / "comparator.inc").write_text(note + "\n".join(cut_comparator(lines)) + "\n")
    startup.stage_logic(folder)
    for name in ("blocks.sp", "envelope.sp", "model_ac.sp", "model_search.sp"):
        (folder / name).write_text((DECKS / name).read_text())
    return header, die


# BLOCK SIMULATIONS AND FIT

def admittance(folder, name, ports=fit.PORTS):
    sweep = rfmeas.read_wrdata(folder / name, [f"i(v{port})" for port in ports])
    # ngspice gives the current into the source's positive node, so the port takes minus that
    return sweep.scale, np.array([-sweep[f"i(v{port})"] for port in ports])


def impedance(folder, name, net):
    sweep = rfmeas.read_wrdata(folder / name, [f"v({net})"])
    return float(sweep.scale[0]), complex(sweep[f"v({net})"][0])


def fit_blocks(folder):
    outputs = [f"y_{port}.txt" for port in fit.PORTS] + [f"bit_{bit}.txt" for bit in fit.BITS]
    outputs += ["bit_all.txt", "gate.txt", "detector.txt", "env_low.txt", "env_high.txt",
                "hold_low.txt", "pedestal.txt", "pedestal_lifted.txt"]
    rfmeas.run_ngspice(folder / "blocks.sp", folder, outputs)

    # columns: the driven port; rows: the port whose current is read
    columns = [admittance(folder, f"y_{port}.txt") for port in fit.PORTS]
    freqs = columns[0][0]
    measured = np.stack([column for _, column in columns], axis=2).transpose(1, 0, 2)
    lumped = measured[:, :fit.LUMPED, :fit.LUMPED]
    stage, stage_error = fit.fit_stage(freqs, lumped)
    stage.update(fit.fit_residual(freqs, measured, stage))

    centre = int(np.argmin(abs(freqs - CENTRE)))
    open_dd = measured[centre, 2, 2]
    closed = [admittance(folder, f"bit_{bit}.txt", ("d",))[1][0][0] for bit in fit.BITS]
    closed_all = admittance(folder, "bit_all.txt", ("d",))[1][0][0]
    bank = fit.fit_bank(closed, open_dd)
    bank_error = fit.bank_check(bank, closed_all, open_dd)

    names = ["env_on", "i_on", "i_more", "env_more", "hold_closed", "hold_pushed", "env_pushed", "vbd_on"]
    levels = rfmeas.read_printed(folder / "detector.txt", names)
    gate = complex(rfmeas.read_wrdata(folder / "gate.txt", ["v(xdet_gf)"])["v(xdet_gf)"][0])
    pedestal = rfmeas.read_printed(folder / "pedestal.txt", ["hold_end", "env_end"])
    pedestal.update(rfmeas.read_printed(folder / "pedestal_lifted.txt", ["hold_lifted", "env_lifted"]))
    detector = fit.fit_detector(levels, gate, impedance(folder, "env_low.txt", "env"),
                                impedance(folder, "env_high.txt", "env"),
                                impedance(folder, "hold_low.txt", "hold"), pedestal)
    return stage, bank, detector, {"stage_fit_error": stage_error, "bank_sum_error": bank_error}


def card(name, module, params):
    values = " ".join(f"{key}={value:.6g}" for key, value in params.items())
    return f".model {name} {module} {values}\n"


def write_model(folder, header, stage, bank, detector, swing=None):
    text = "* Written by benches/model/run.py from the block simulations of this run\n"
    text += f'.include "{header}"\n'
    text += card("stage", "osarel_stage", stage)
    text += card("bank", "osarel_bank", bank)
    if swing is not None:
        params = {key: value for key, value in detector.items() if key not in ("vbd", "beta", "vq_offset")}
        params.update({f"a{code}": swing[code] for code in CODES})
        text += card("detector", "osarel_detector", params)
    (folder / "model.inc").write_text(text)


# MODEL RUNS

def tone_volts(dbm=-20.0):
    """Open-circuit amplitude of a tone of this available power from 50 ohm."""
    return 2 * np.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


def model_codes(folder):
    """Gain at the tone, tank swing at the tone and gain peak error of every code."""
    outputs = [f"model_code_{code}.txt" for code in CODES]
    rfmeas.run_ngspice(folder / "model_ac.sp", folder, outputs)
    gains, swings, errors = [], [], []
    for name in outputs:
        sweep = rfmeas.read_wrdata(folder / name, ["v(rfout)", "v(d)"])
        gains.append(float(rfmeas.db(2 * rfmeas.value_at(sweep.scale, sweep["v(rfout)"], CENTRE))))
        swings.append(tone_volts() * abs(rfmeas.value_at(sweep.scale, sweep["v(d)"], CENTRE)))
        errors.append(rfmeas.gain_peak(sweep.scale, 2 * sweep["v(rfout)"], CENTRE)[2])
    return gains, swings, errors


def envelope(folder, header, netlist, top, low, vdd):
    """env with the tone at the low code and then the top one, and env before the tone."""
    levels = " ".join(f"top{bit}={vdd * (top >> bit & 1):g} low{bit}={vdd * (low >> bit & 1):g}" for bit in range(5))
    (folder / "envelope.inc").write_text(
        "* Written by benches/model/run.py for this run\n"
        f'.include "{header}"\n.include "{netlist}"\n.param {levels}\n')
    rfmeas.run_ngspice(folder / "envelope.sp", folder, ["envelope_levels.txt"])
    windows = [f"{level}_{window}" for level in ("low", "top") for window in (1, 2, 3)]
    printed = rfmeas.read_printed(folder / "envelope_levels.txt", windows + ["swing_top", "env_quiet"])
    return {"env_low": settled([printed[f"low_{window}"] for window in (1, 2, 3)]),
            "env_top": settled([printed[f"top_{window}"] for window in (1, 2, 3)]),
            "swing_top": printed["swing_top"], "env_quiet": printed["env_quiet"]}


def settled(windows):
    """The level that three equal, consecutive windows of one settling exponential approach."""
    first, second, third = windows
    step, last = second - first, third - second
    if abs(step) < SETTLED and abs(last) < SETTLED:
        return third
    if step == 0 or not 0 < last / step < 1:
        raise ModelError(f"env does not settle toward one level (steps of {step * 1e3:.4f} and "
                         f"{last * 1e3:.4f} mV between the windows)")
    return third + last ** 2 / (step - last)


def tone_levels(folder, header, netlist, detector, swings, vdd):
    """Runs the whole circuit with the tone at the codes of the smallest and largest linear swing,
    and refits the swing table and the follower's gain k to env at both. Returns the detector and
    the table."""
    top, low = int(np.argmax(swings)), int(np.argmin(swings))
    env = envelope(folder, header, netlist, top, low, vdd)
    # blocks.sp holds d at vdd and envelope.sp feeds it through the coils, which moves vq by a
    # corner's own offset. Across the samples of one corner the offset must stay put.
    vq_offset = env["env_quiet"] - detector["vq"]
    alpha, beta, k = fit.fit_swing(detector["vq"], detector["nut"], (swings[low], env["env_low"]),
                                   (swings[top], env["env_top"]), env["swing_top"])
    return dict(detector, k=k, beta=beta, vq_offset=vq_offset), [alpha * swing ** beta for swing in swings]


SEARCH_TRACE = "model_trace.txt"
KEPT_TRACE = ["v(smp)"] + [f"v(c{bit})" for bit in range(5)]


def model_search(folder):
    rfmeas.run_ngspice(folder / "model_search.sp", folder, ["search_end.txt", SEARCH_TRACE])
    bits = [f"c{bit}_end" for bit in range(5)]
    end = rfmeas.read_printed(folder / "search_end.txt", ["time_end", "done_end"] + bits)
    high = float(setting("SIGNOFF_VDD")) / 2
    if end["done_end"] < high:
        raise ModelError("the model search did not finish (done is low at the end)")
    return sum(1 << bit for bit, name in enumerate(bits) if end[name] > high)


def model_kept_codes(path, vdd):
    return startup.kept_codes(startup.read_trace(path, KEPT_TRACE), vdd)


def model(folder):
    """Fit, sweep the codes, and search; returns the figures of the model at this corner."""
    folder.mkdir(exist_ok=True)
    header, netlist = prepare(folder)
    start = cpu_seconds()
    stage, bank, detector, checks = fit_blocks(folder)
    fitted = cpu_seconds()
    write_model(folder, header, stage, bank, detector)
    gains, swings, errors = model_codes(folder)
    detector, swings = tone_levels(folder, header, netlist, detector, swings, float(setting("SIGNOFF_VDD")))
    write_model(folder, header, stage, bank, detector, swings)
    code = model_search(folder)
    done = cpu_seconds()
    return {
        "code": code, "gains": gains, "swings": swings, "errors": errors, "detector": detector,
        "checks": checks, "fit_cpu_s": fitted - start, "search_cpu_s": done - fitted,
    }


def print_model(result):
    gains = result["gains"]
    best, best_code, _ = rfmeas.worst(gains, "max")
    code = result["code"]
    print(f"model_code = {code}")
    print(f"model_best_code = {best_code}")
    print(f"model_s21_db = {gains[code]:.3f}")
    print(f"model_s21_best_db = {best:.3f}")
    print(f"model_loss_db = {best - gains[code]:.3f}")
    print(f"stage_fit_error = {result['checks']['stage_fit_error']:.4f}")
    print(f"bank_sum_error = {result['checks']['bank_sum_error']:.4f}")
    for name in ("k", "nut", "vq", "itail", "eps", "eps_slope", "beta"):
        print(f"detector_{name} = {result['detector'][name]:.5g}")
    print(f"detector_vq_offset_mv = {result['detector']['vq_offset'] * 1e3:.4f}")
    print(f"model_fit_cpu_s = {result['fit_cpu_s']:.1f}")
    print(f"model_search_cpu_s = {result['search_cpu_s']:.1f}")
    return best, best_code


# BENCHES

def bench_model(folder):
    """Model against transistors on calibrated S21, each at the code of its own search."""
    result = model(folder / "model")
    print_model(result)

    transistors = folder / "transistors"
    transistors.mkdir(exist_ok=True)
    startup.prepare(transistors)
    start = cpu_seconds()
    code, _ = startup.search(transistors)
    s21_db, _, _, _ = startup.small_signal(transistors, code)
    model_s21 = result["gains"][result["code"]]
    print(f"transistor_code = {code}")
    print(f"transistor_s21_db = {s21_db:.3f}")
    print(f"transistor_cpu_s = {cpu_seconds() - start:.1f}")
    print(f"s21_err_db = {model_s21 - s21_db:.3f}")


def bench_mc(folder):
    """One mismatch sample: the model's search against the model's best code."""
    result = model(folder)
    kept = model_kept_codes(folder / SEARCH_TRACE, float(setting("SIGNOFF_VDD")))
    best, _ = print_model(result)
    loss = best - result["gains"][result["code"]]
    print(f"loss_db = {loss:.3f}")
    print(f"within_1db = {int(loss <= 1.0)}")
    print(f"kept_count = {len(kept)}")
    print(startup.kept_note(kept))


def bench_tuning(folder):
    """Gain peak of the fitted model for the code that comes closest to the tone."""
    header, _ = prepare(folder)
    stage, bank, detector, checks = fit_blocks(folder)
    write_model(folder, header, stage, bank, detector)
    _, _, errors = model_codes(folder)
    closest, code, _ = rfmeas.worst([abs(error) for error in errors], "min")
    print(f"stage_fit_error = {checks['stage_fit_error']:.4f}")
    print(f"bank_sum_error = {checks['bank_sum_error']:.4f}")
    print(f"model_peak_err_pct = {closest:.4f}")
    print(f"model_peak_code = {code}")


BENCHES = {"model": bench_model, "mc": bench_mc, "tuning": bench_tuning}


def main():
    parser = argparse.ArgumentParser(description="Verilog-A model benches of Osarel")
    parser.add_argument("bench", choices=sorted(BENCHES))
    arguments = parser.parse_args()
    folder = Path(setting("SIGNOFF_DIR"))
    BENCHES[arguments.bench](folder)


if __name__ == "__main__":
    try:
        main()
    except (ModelError, fit.FitError, rfmeas.MeasurementError, OSError, np.linalg.LinAlgError) as error:
        sys.exit(f"model: {error}")
