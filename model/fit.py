import math

import numpy as np

CENTRE = 2.44e9
PORTS = ("rf", "s", "d", "out")
BITS = range(5)


class FitError(Exception):
    pass


# STAGE
# Parameters of osarel_stage in model/osarel.va, with the values that every fit starts from.
START = {
    "cin": 2.4e-12, "crf": 0.1e-12, "rb": 20e3, "cgs": 0.6e-12, "cgb": 0.1e-12, "ggs": 1e-4,
    "cgd": 0.1e-12, "gm": 0.1, "gmb": 0.01, "cm": 0.05e-12,
    "gds": 5e-3, "cx": 0.3e-12, "gm2": 0.1, "gds2": 5e-3, "cd": 0.5e-12, "gd": 1e-3,
    "cout": 0.7e-12, "co": 0.05e-12, "cs": 0.2e-12,
}
NAMES = tuple(START)


def stage_y(p, freq):
    """Admittance matrix of osarel_stage at rf, s, d and out, with g and x eliminated."""
    rf, s, d, out, g, x = range(6)
    jw = 2j * math.pi * freq
    y = np.zeros((6, 6), complex)

    def branch(a, b, value):
        y[a, a] += value
        if b is not None:
            y[b, b] += value
            y[a, b] -= value
            y[b, a] -= value

    branch(rf, g, jw * p["cin"])
    branch(rf, None, jw * p["crf"])
    branch(g, None, 1 / p["rb"] + jw * p["cgb"])
    branch(g, s, jw * p["cgs"] + p["ggs"])
    branch(g, x, jw * p["cgd"])
    branch(x, s, p["gds"])
    branch(x, None, jw * p["cx"])
    branch(d, x, p["gds2"])
    branch(d, None, jw * p["cd"] + p["gd"])
    branch(d, out, jw * p["cout"])
    branch(out, None, jw * p["co"])
    branch(s, None, jw * p["cs"])

    # M1 drives gm v(g, s) - cm dv(g, s)/dt - gmb v(s) from x to s, and M2 passes -gm2 v(x)
    # from d to x
    forward = p["gm"] - jw * p["cm"]
    y[x, g] += forward
    y[x, s] -= forward + p["gmb"]
    y[s, g] -= forward
    y[s, s] += forward + p["gmb"]
    y[d, x] -= p["gm2"]
    y[x, x] += p["gm2"]

    outer, inner = slice(0, 4), slice(4, 6)
    return y[outer, outer] - y[outer, inner] @ np.linalg.solve(y[inner, inner], y[inner, outer])


def fit_stage(freqs, measured, iterations=200):
    """Least squares on the log of each parameter against the measured 4 by 4 admittances.

    Each entry is weighted by its own size, with a floor at 2 % of the largest, so that the
    small reverse entries count without ruling the fit.
    """
    measured = np.asarray(measured)
    scale = np.maximum(np.abs(measured).max(axis=0), 0.02 * np.abs(measured).max())

    def residual(logs):
        p = dict(zip(NAMES, np.exp(logs)))
        error = np.array([stage_y(p, f) for f in freqs]) - measured
        error = (error / scale).ravel()
        return np.concatenate([error.real, error.imag])

    start = np.log([START[name] for name in NAMES])
    logs = start.copy()
    damping = 1e-3
    cost = np.sum(residual(logs) ** 2)
    for _ in range(iterations):
        r = residual(logs)
        jacobian = np.empty((r.size, logs.size))
        for index in range(logs.size):
            step = np.zeros_like(logs)
            step[index] = 1e-6
            jacobian[:, index] = (residual(logs + step) - r) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        while True:
            trial = logs - np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), gradient)
            # no parameter moves more than e^12 from its start, which keeps every exponent finite
            trial = np.clip(trial, start - 12, start + 12)
            trial_cost = np.sum(residual(trial) ** 2)
            if trial_cost < cost:
                logs, cost, damping = trial, trial_cost, max(damping / 3, 1e-9)
                break
            damping *= 4
            if damping > 1e9:
                break
        if damping > 1e9 or cost < 1e-12:
            break
    params = dict(zip(NAMES, np.exp(logs)))
    error = np.array([stage_y(params, f) for f in freqs]) - measured
    worst = float(np.max(np.abs(error) / scale))
    return params, worst


# BANK
def fit_bank(closed_dd, open_dd, freq=CENTRE):
    """Capacitance and loss that each bit adds at the tank node, from Y(d, d) with the bit alone
    closed against every bit open."""
    jw = 2 * math.pi * freq
    bank = {}
    for bit in BITS:
        added = closed_dd[bit] - open_dd
        bank[f"c{bit}"] = added.imag / jw
        bank[f"g{bit}"] = added.real
        if bank[f"c{bit}"] <= 0:
            raise FitError(f"bit {bit} adds no capacitance ({added:.4g} S)")
    return bank


def bank_check(bank, closed_all, open_dd, freq=CENTRE):
    """Relative error of the summed bits against all five closed together."""
    jw = 2j * math.pi * freq
    summed = open_dd + sum(jw * bank[f"c{bit}"] + bank[f"g{bit}"] for bit in BITS)
    return abs(summed - closed_all) / abs(closed_all - open_dd)


# DETECTOR
def fit_detector(levels, gate, env_low, env_high, hold_low, pedestal):
    """Envelope detector parameters from operating points, small-signal runs and one edge.

    levels: env_on, i_on, env_more, i_more, hold_closed, hold_pushed, env_pushed (i_on and
    i_more are the tail's current, the second with vbd raised)
    gate: v(gf) for 1 V at the tank, at the tone
    env_low, env_high, hold_low: (freq, complex impedance) with 1 A into env or hold
    pedestal: hold_end, env_end after one sample with no tone, and hold_lifted, env_lifted after
    one with env lifted by current pushed into fs
    """
    itail, more = levels["i_on"], levels["i_more"]
    if itail <= 0 or more <= itail:
        raise FitError(f"tail current {itail:.4g} A, {more:.4g} A with vbd raised")
    nut = (levels["env_on"] - levels["env_more"]) / math.log(more / itail)
    if not 0.01 < nut < 0.2:
        raise FitError(f"slope nUT of {nut:.4g} V is not a follower's")

    # 1 uA pushed into hold while the switch is closed
    moved = (levels["hold_pushed"] - levels["env_pushed"]) - (levels["hold_closed"] - levels["env_on"])
    gsw = 1e-6 / moved

    # env: Cenv beside Rf in series with C1, every device off
    w_low, w_high = 2 * math.pi * env_low[0], 2 * math.pi * env_high[0]
    total = (1 / env_low[1]).imag / w_low
    y_high = 1 / env_high[1]

    def mismatch(cenv):
        branch = 1 / (y_high - 1j * w_high * cenv)
        return branch.imag + 1 / (w_high * (total - cenv))

    low, high = 1e-3 * total, (1 - 1e-3) * total
    if mismatch(low) * mismatch(high) > 0:
        raise FitError("no split of the env capacitance fits the two frequencies")
    for _ in range(100):
        middle = 0.5 * (low + high)
        if mismatch(low) * mismatch(middle) <= 0:
            high = middle
        else:
            low = middle
    cenv = 0.5 * (low + high)
    rf = (1 / (y_high - 1j * w_high * cenv)).real

    # the switches' charge grows with the level that they sample
    eps = pedestal["hold_end"] - pedestal["env_end"]
    lifted = pedestal["hold_lifted"] - pedestal["env_lifted"]
    if pedestal["env_lifted"] - pedestal["env_end"] < 0.02:
        raise FitError("pushing current into fs did not lift env")
    eps_slope = (lifted - eps) / (pedestal["env_lifted"] - pedestal["env_end"])

    return {
        "k": abs(gate),
        "nut": nut,
        "vq": levels["env_on"],
        "itail": itail,
        "c1": total - cenv,
        "rf": rf,
        "cenv": cenv,
        "chold": (1 / hold_low[1]).imag / (2 * math.pi * hold_low[0]),
        "gsw": gsw,
        "eps": eps,
        "eps_slope": eps_slope,
        "vbd": levels["vbd_on"],
    }


def fit_envelope(none, low, high, k, nut, iterations=50):
    """k and nut of the envelope law from env at two tank swings with the tone.

    none: env with no tone; low, high: (swing at d, env). k and nut start from their small-signal
    values and are moved until nut ln I0(k a / nut) gives both rises of env.
    """
    swings = np.array([low[0], high[0]])
    rises = np.array([low[1] - none, high[1] - none])
    if not 0 < rises[0] < rises[1]:
        raise FitError(f"env rises by {rises[0] * 1e3:.2f} and {rises[1] * 1e3:.2f} mV with the tone")

    def error(values):
        k_now, nut_now = values
        return nut_now * np.log(np.i0(k_now * swings / nut_now)) - rises

    values = np.array([k, nut])
    for _ in range(iterations):
        residual = error(values)
        jacobian = np.empty((2, 2))
        for index in range(2):
            step = np.zeros(2)
            step[index] = 1e-6 * values[index]
            jacobian[:, index] = (error(values + step) - residual) / step[index]
        values = values - np.linalg.solve(jacobian, residual)
        if np.any(values <= 0):
            raise FitError("the envelope law has no positive k and nut for these levels")
        if np.max(np.abs(error(values))) < 1e-7:
            return float(values[0]), float(values[1])
    raise FitError("the envelope law did not converge on the two levels with the tone")
