import math

import numpy as np

CENTRE = 2.44e9
PORTS = ("rf", "s", "d", "out", "vdd")
LUMPED = 4  # the lumped stage has no vdd terminal, which the residual alone reaches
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


def fit_residual(freqs, measured, params):
    """What the lumped stage leaves of the measured admittances at every port, vdd included, as
    g + jwc for each entry by linear least squares over the frequencies."""
    freqs = np.asarray(freqs)
    measured = np.asarray(measured)
    ports = measured.shape[1]
    lumped = np.zeros_like(measured)
    lumped[:, :LUMPED, :LUMPED] = [stage_y(params, f) for f in freqs]
    left = measured - lumped
    basis = np.stack([np.ones(len(freqs)), 2j * np.pi * freqs], axis=1)
    residual = {}
    for row in range(ports):
        for column in range(ports):
            rows = np.concatenate([basis.real, basis.imag])
            target = np.concatenate([left[:, row, column].real, left[:, row, column].imag])
            (g, c), *_ = np.linalg.lstsq(rows, target, rcond=None)
            residual[f"rg_{row}{column}"] = g
            residual[f"rc_{row}{column}"] = c
    return residual


def residual_y(residual, freq, ports=len(PORTS)):
    jw = 2j * math.pi * freq
    return np.array([[residual[f"rg_{row}{column}"] + jw * residual[f"rc_{row}{column}"]
                      for column in range(ports)] for row in range(ports)])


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



def ln_i0_inverse(value):
    """x >= 0 with ln I0(x) = value, by bisection."""
    low, high = 0.0, 600.0
    if not 0 <= value < math.log(np.i0(high)):
        raise FitError(f"ln I0(x) = {value:.4g} has no root below {high:g}")
    for _ in range(200):
        middle = 0.5 * (low + high)
        if math.log(np.i0(middle)) < value:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def fit_swing(vq, nut, low, top, real_top):
    """Tank swing table and follower gain from env at two codes in the whole circuit with the tone.

    low, top: (linear swing from the fitted two-port, env) at the codes of the smallest and
    largest linear swing, so that every code lies between them. The swing that reaches the
    follower goes as the linear swing to the power beta, which holds the stage's compression and
    what the I0 law misses of the follower; the table is scaled to the transistors' swing real_top
    at the top code, and k takes the rest.
    Returns alpha, beta and k, with swing = alpha (linear swing) ^ beta.
    """
    (linear_low, env_low), (linear_top, env_top) = low, top
    if not 0 < linear_low < linear_top:
        raise FitError(f"linear swings {linear_low:.4g} and {linear_top:.4g} V do not rise")
    if not 0 < env_low - vq < env_top - vq:
        raise FitError(f"env rises by {(env_low - vq) * 1e3:.2f} and {(env_top - vq) * 1e3:.2f} mV with the tone")
    gate_low = nut * ln_i0_inverse((env_low - vq) / nut)
    gate_top = nut * ln_i0_inverse((env_top - vq) / nut)
    beta = math.log(gate_top / gate_low) / math.log(linear_top / linear_low)
    if not 0.25 < beta < 2:
        raise FitError(f"an exponent of {beta:.3g} between the linear swing and env is no detector's")
    if real_top <= 0:
        raise FitError(f"a tank swing of {real_top:.4g} V at the top code")
    alpha = real_top / linear_top ** beta
    return alpha, beta, gate_top / real_top
