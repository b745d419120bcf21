import math
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0


class MeasurementError(Exception):
    pass


# NGSPICE RUNS

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|cannot open|unknown subckt|"
                        r"could not find|no such (vector|file)|timestep too small|"
                        r"not available or has zero length|^\s*meas\b.*\bfailed!", re.IGNORECASE)
STOP_LINE = re.compile(r"condition met: stop\b", re.IGNORECASE)
ANALYSIS_LINE = re.compile(r"^\s*doAnalyses:", re.IGNORECASE)


def failed_lines(log):
    """Lines of an ngspice log that void the run.

    An analysis that ends other than by running to its end reports "doAnalyses: ...". After a
    met stop condition that report is the pause itself. ngspice then prints the last message
    left by any Newton failure that the step control had already recovered from (often "Too
    many iterations without convergence"), so the report's text says nothing there. Anywhere
    else it is a failed analysis.
    """
    lines = log.splitlines()
    bad = []
    for index, line in enumerate(lines):
        if ERROR_LINE.search(line):
            bad.append(line)
        elif ANALYSIS_LINE.search(line):
            before = next((lines[i] for i in range(index - 1, -1, -1) if lines[i].strip()), "")
            if not STOP_LINE.search(before):
                bad.append(line)
    return bad


def run_ngspice(deck, folder, outputs=()):
    """Run one deck in batch mode inside folder and return its log.

    There is no time limit here: the sign-off that runs a bench bounds its time.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Stale results from an earlier run must never pass for new ones
    for name in outputs:
        (folder / name).unlink(missing_ok=True)

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", str(Path(deck).resolve())], cwd=folder,
                                capture_output=True, text=True, env=environment)
    except FileNotFoundError as error:
        raise MeasurementError("ngspice is not installed or not on PATH") from error

    log = result.stdout + result.stderr
    (folder / (Path(deck).stem + ".log")).write_text(log)
    bad = failed_lines(log)
    if result.returncode != 0 or bad:
        summary = "\n".join(bad[:10]) or log[-2000:]
        raise MeasurementError(f"ngspice failed on {deck} (exit {result.returncode}):\n{summary}")

    for name in outputs:
        if not (folder / name).is_file():
            raise MeasurementError(f"ngspice ran {deck} but wrote no {name}")
    return log


# WRDATA FILES

@dataclass
class Sweep:
    scale_name: str
    scale: np.ndarray
    vectors: dict = field(default_factory=dict)

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.vectors:
            raise MeasurementError(f"vector {name} is not in the data (have {', '.join(self.vectors)})")
        return self.vectors[key]


def read_wrdata(path, names=None):
    """Read wrdata output written with wr_vecnames and wr_singlescale.

    A real vector has one column and a complex one has two columns (real, imaginary)
    under the same repeated name.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: file is empty")

    header = lines[0].split()
    if _is_number(header[0]):
        raise MeasurementError(f"{path}: no header line (set wr_vecnames before wrdata)")
    if len(header) < 2:
        raise MeasurementError(f"{path}: header names no vector")
    scale_name = header[0].lower()

    # Group the header into vectors
    columns = []
    position = 1
    while position < len(header):
        name = header[position].lower()
        if name == scale_name:
            raise MeasurementError(f"{path}: scale repeated in the header (set wr_singlescale before wrdata)")
        width = 2 if position + 1 < len(header) and header[position + 1].lower() == name else 1
        if any(name == known for known, _, _ in columns):
            raise MeasurementError(f"{path}: vector {name} appears twice in the header")
        columns.append((name, position, width))
        position += width

    # Data rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(text) for text in fields]
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: not a number in '{line.strip()}'") from error
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: non-finite value in '{line.strip()}'")
        rows.append(values)
    if not rows:
        raise MeasurementError(f"{path}: header but no data rows")

    table = np.array(rows)
    vectors = {}
    for name, start, width in columns:
        if width == 2:
            vectors[name] = table[:, start] + 1j * table[:, start + 1]
        else:
            vectors[name] = table[:, start]
    sweep = Sweep(scale_name, table[:, 0], vectors)

    for name in names or ():
        sweep[name]
    return sweep


PRINTED = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def read_printed(path, names, comments=False):
    """Read scalars that ngspice's print wrote to a file, one 'name = value' line each.

    Every line must parse and every name asked for must be there, once. With comments, lines
    that begin with '#' (a bench log's notes) are passed over.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or comments and line.lstrip().startswith("#"):
            continue
        match = PRINTED.match(line)
        if match is None or not _is_number(match.group(2)) or not math.isfinite(float(match.group(2))):
            raise MeasurementError(f"{path}:{number}: not a 'name = value' line: {line.strip()}")
        name = match.group(1).lower()
        if name in values:
            raise MeasurementError(f"{path}:{number}: {name} is printed twice")
        values[name] = float(match.group(2))
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise MeasurementError(f"{path}: no value for {', '.join(missing)}")
    return {name: values[name.lower()] for name in names}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# S-PARAMETERS

def s_from_voltages(v1_forward, v2_forward, v1_reverse, v2_reverse, source=1.0):
    """Two-port S-parameters from port voltages of two AC runs with 50 Ohm ports.

    The forward run drives port 1 with an AC source of value source behind its port
    resistor, the reverse run drives port 2 the same way. Returns shape (n, 2, 2).
    """
    arrays = [np.atleast_1d(np.asarray(values, dtype=complex))
              for values in (v1_forward, v2_forward, v1_reverse, v2_reverse)]
    if len({array.shape for array in arrays}) != 1:
        raise MeasurementError("port voltages of the two runs differ in length")
    if source == 0:
        raise MeasurementError("source value is zero")
    v1_forward, v2_forward, v1_reverse, v2_reverse = arrays

    s = np.empty((len(v1_forward), 2, 2), dtype=complex)
    s[:, 0, 0] = 2 * v1_forward / source - 1
    s[:, 1, 0] = 2 * v2_forward / source
    s[:, 0, 1] = 2 * v1_reverse / source
    s[:, 1, 1] = 2 * v2_reverse / source - 1
    return s


def s_from_runs(forward_path, reverse_path, port1, port2, source=1.0):
    """Frequencies and S-parameters from the wrdata files of the forward and reverse runs."""
    forward = read_wrdata(forward_path, [port1, port2])
    reverse = read_wrdata(reverse_path, [port1, port2])
    for path, sweep in ((forward_path, forward), (reverse_path, reverse)):
        _check_ac(path, sweep, (port1, port2))
    if forward.scale.shape != reverse.scale.shape or not np.allclose(forward.scale, reverse.scale, rtol=1e-9):
        raise MeasurementError(f"{forward_path} and {reverse_path} have different frequency points")
    s = s_from_voltages(forward[port1], forward[port2], reverse[port1], reverse[port2], source)
    return forward.scale, s


def s_from_sp(path):
    """Frequencies and S-parameters from wrdata of an sp analysis (S_1_1 S_2_1 S_1_2 S_2_2)."""
    names = ["s_1_1", "s_2_1", "s_1_2", "s_2_2"]
    sweep = read_wrdata(path, names)
    _check_ac(path, sweep, names)
    s = np.empty((len(sweep.scale), 2, 2), dtype=complex)
    for row in (1, 2):
        for column in (1, 2):
            s[:, row - 1, column - 1] = sweep[f"s_{row}_{column}"]
    return sweep.scale, s


def _check_ac(path, sweep, names):
    if sweep.scale_name != "frequency":
        raise MeasurementError(f"{path}: scale is {sweep.scale_name}, expected frequency")
    for name in names:
        if not np.iscomplexobj(sweep[name]):
            raise MeasurementError(f"{path}: {name} has one column, expected real and imaginary")


def db(values):
    magnitude = np.abs(np.asarray(values))
    if np.any(magnitude == 0):
        raise MeasurementError("dB of zero")
    return 20 * np.log10(magnitude)


# STABILITY

def rollett(s):
    """Rollett K and |Delta| at every frequency.

    With S12*S21 = 0 (unilateral) K is +inf when 1 - |S11|^2 - |S22|^2 + |Delta|^2 is
    positive and -inf when it is negative, so the least K over a sweep still works.
    """
    s = np.asarray(s, dtype=complex).reshape(-1, 2, 2)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    numerator = 1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2
    denominator = 2 * np.abs(s12 * s21)

    k = np.empty(len(s))
    coupled = denominator > 0
    k[coupled] = numerator[coupled] / denominator[coupled]
    k[~coupled] = np.where(numerator[~coupled] >= 0, np.inf, -np.inf)
    return k, np.abs(delta)


def unconditionally_stable(s, margin=1e-9):
    """True only where K > 1 and |Delta| < 1 by more than margin (a lossless two-port is not)."""
    k, delta = rollett(s)
    return (k > 1 + margin) & (delta < 1 - margin)


def least_k(freq, s):
    """The least K over a sweep and its frequency."""
    k, _ = rollett(s)
    value, _, frequency = worst(k, "min", freq)
    return value, frequency


# SWEEP PICKS

def worst(values, mode, freq=None):
    """Minimum (mode 'min') or maximum (mode 'max') of a sweep as (value, index, frequency).

    Ties go to the first point.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) == 0:
        raise MeasurementError("no values to pick from")
    if np.any(np.isnan(values)):
        raise MeasurementError("sweep contains NaN")
    if mode == "min":
        index = int(np.argmin(values))
    elif mode == "max":
        index = int(np.argmax(values))
    else:
        raise MeasurementError(f"mode must be 'min' or 'max', not {mode!r}")
    if freq is None:
        return float(values[index]), index, None
    freq = np.asarray(freq, dtype=float)
    if freq.shape != values.shape:
        raise MeasurementError("frequencies and values differ in length")
    return float(values[index]), index, float(freq[index])


def value_at(freq, values, frequency):
    """Linear interpolation of a sweep (real or complex) at one frequency inside it."""
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values)
    if freq.shape != values.shape or len(freq) < 2:
        raise MeasurementError("need at least two points with matching frequencies")
    if np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequencies must rise strictly")
    if not freq[0] <= frequency <= freq[-1]:
        raise MeasurementError(f"{frequency:g} Hz is outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    if np.iscomplexobj(values):
        return complex(np.interp(frequency, freq, values.real) + 1j * np.interp(frequency, freq, values.imag))
    return float(np.interp(frequency, freq, values))


# GAIN PEAK

def gain_peak(freq, s21, target=None):
    """Peak of |S21| refined by a parabola in dB through the three points around the maximum.

    Returns (peak frequency, peak gain in dB, error in percent from target or None).
    """
    freq = np.asarray(freq, dtype=float)
    gain = db(s21)
    if np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequencies must rise strictly")
    _, index, _ = worst(gain, "max", freq)
    if index == 0 or index == len(gain) - 1:
        raise MeasurementError(f"gain maximum sits on the sweep's edge at {freq[index]:g} Hz")

    x = freq[index - 1:index + 2]
    y = gain[index - 1:index + 2]
    a, b, c = np.polyfit(x - x[1], y, 2)
    if a >= 0:
        peak, top = freq[index], gain[index]
    else:
        offset = -b / (2 * a)
        peak, top = x[1] + offset, c - b * b / (4 * a)

    error = None if target is None else 100 * (peak - target) / target
    return float(peak), float(top), error



# TRANSIENT TRACES

def rising_edges(time, signal, level):
    """Times where signal rises through level, interpolated."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise MeasurementError("time and signal differ in shape")
    above = signal > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    if len(index) == 0:
        raise MeasurementError("no rising edge")
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def mean_before(time, signal, at, span):
    """Mean of signal over the span that ends at the time at."""
    window = (time > at - span) & (time <= at)
    if not window.any():
        raise MeasurementError(f"no samples in the {span:.4g} s before {at:.4g} s")
    return float(np.mean(signal[window]))


# NOISE FIGURE

def noise_figure(onoise_total, onoise_source, onoise_load, source_kelvin=T0):
    """NF in dB from .noise output spectra (V/sqrt(Hz)).

    This is the form the benches use: total output noise, less the load resistor's part, over
    the part due to the source resistor (onoise_<name> of each resistor), all as densities, not
    squares. It needs no gain and holds for any input network. The load's own noise belongs to
    the next stage, so it is left out; a noiseless load (noisy=0) is given as zeros.

    Leave the source resistor at the deck's temperature and give it here as source_kelvin.
    Its part is rescaled to 290 K. An instance temp= is avoided because ngspice 45 then gives
    the resistor 27 K more noise temperature than asked (temp=16.85 gives 317 K).
    """
    total = _spectrum(onoise_total, "total output noise")
    source = _spectrum(onoise_source, "source output noise")
    if onoise_load is None:
        raise MeasurementError("no output noise spectrum of the load resistor")
    load = _spectrum(onoise_load, "load output noise")
    if total.shape != source.shape or total.shape != load.shape:
        raise MeasurementError("total, source and load noise spectra differ in length")
    _check_kelvin(source_kelvin)
    total, source, load = total ** 2, source ** 2, load ** 2
    if np.any(source <= 0):
        raise MeasurementError("source resistor makes no output noise (is it noisy=0?)")
    if np.any(load > total):
        raise MeasurementError("the load's output noise is above the total")

    # wrdata keeps nine digits, so a noiseless network may fall short by rounding
    if np.any(total - load < source - 1e-6 * total):
        raise MeasurementError("total output noise is below the source's and the load's parts")
    source_at_t0 = source * T0 / source_kelvin
    return 10 * np.log10((total - load - source + source_at_t0) / source_at_t0)


def noise_figure_from_input(inoise, source_ohms, source_kelvin=T0):
    """NF in dB from the input-referred spectrum (inoise, V/sqrt(Hz)) and the source resistor.

    Valid only when the .noise input source sits in series with that resistor.
    """
    total = _spectrum(inoise, "input noise") ** 2
    _check_kelvin(source_kelvin)
    if not source_ohms > 0 or not math.isfinite(source_ohms):
        raise MeasurementError(f"source resistance must be positive, not {source_ohms}")
    source = 4 * BOLTZMANN * source_kelvin * source_ohms
    source_at_t0 = 4 * BOLTZMANN * T0 * source_ohms
    if np.any(total < source * (1 - 1e-6)):
        raise MeasurementError("input noise is below the source resistor's own noise")
    return 10 * np.log10((total - source + source_at_t0) / source_at_t0)


def _spectrum(values, what):
    values = np.asarray(values, dtype=float)
    if values.ndim > 1 or values.size == 0:
        raise MeasurementError(f"{what} has no points")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{what} contains a non-finite value")
    if np.any(values < 0):
        raise MeasurementError(f"{what} contains a negative density")
    return values


def _check_kelvin(kelvin):
    if not kelvin > 0 or not math.isfinite(kelvin):
        raise MeasurementError(f"source temperature must be above 0 K, not {kelvin}")
