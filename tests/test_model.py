import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
OSDI = ROOT / "build" / "model" / "osarel.osdi"
COILS = ROOT / "build" / "coils" / "coils.sp"

sys.path.insert(0, str(ROOT))
from benches.model import run  # noqa: E402
from model import fit  # noqa: E402
from tools import rfmeas  # noqa: E402

KNOWN = dict(cin=2e-12, crf=0.05e-12, rb=15e3, cgs=0.7e-12, cgb=0.08e-12, ggs=2e-4, cgd=0.05e-12, gm=0.08,
             gmb=0.01, cm=0.1e-12, gds=2e-3, cx=0.4e-12, gm2=0.12, gds2=4e-3, cd=0.6e-12, gd=1.5e-3,
             cout=0.8e-12, co=0.04e-12, cs=0.3e-12)


# HELPERS

def ngspice(folder, deck, outputs):
    if not OSDI.is_file():
        pytest.fail(f"{OSDI} is missing (make model)")
    init = folder / "init"
    init.mkdir()
    (init / ".spiceinit").write_text(f"osdi '{OSDI}'\n")
    result = subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=folder, capture_output=True, text=True,
                            env={"PATH": "/usr/local/bin:/usr/bin:/bin", "SPICE_USERINIT_DIR": str(init),
                                 "HOME": str(folder)}, timeout=120)
    for name in outputs:
        assert (folder / name).is_file(), result.stdout + result.stderr


# STAGE

def test_stage_equations_match_the_compiled_model(tmp_path):
    outputs = [f"stage_{port}.txt" for port in fit.PORTS]
    ngspice(tmp_path, "model_stage.sp", outputs)
    columns = [run.admittance(tmp_path, name) for name in outputs]
    freqs = columns[0][0]
    simulated = np.stack([column for _, column in columns], axis=2).transpose(1, 0, 2)
    residual = {f"r{kind}_{row}{column}": 0.0 for kind in "gc" for row in range(5) for column in range(5)}
    residual.update(rg_04=1e-3, rc_40=2e-13, rc_44=1e-10, rg_22=5e-4, rc_13=-3e-14)
    for index, freq in enumerate(freqs):
        written = fit.residual_y(residual, freq)
        written[:fit.LUMPED, :fit.LUMPED] += fit.stage_y(KNOWN, freq)
        assert np.allclose(simulated[index], written, rtol=1e-6, atol=1e-12), freq


def test_residual_takes_what_the_lumped_stage_leaves():
    freqs = [1.96e9, 2.44e9, 2.92e9]
    extra = {f"r{kind}_{row}{column}": 0.0 for kind in "gc" for row in range(5) for column in range(5)}
    extra.update(rg_44=0.02, rc_44=100e-12, rc_24=-50e-15, rg_12=1e-4)
    measured = np.array([fit.residual_y(extra, f) for f in freqs])
    measured[:, :fit.LUMPED, :fit.LUMPED] += [fit.stage_y(KNOWN, f) for f in freqs]
    residual = fit.fit_residual(freqs, measured, KNOWN)
    for name, value in extra.items():
        assert residual[name] == pytest.approx(value, rel=1e-6, abs=1e-18), name


def test_stage_fit_reproduces_a_known_stage():
    freqs = [1.96e9, 2.44e9, 2.92e9]
    measured = np.array([fit.stage_y(KNOWN, freq) for freq in freqs])
    params, worst = fit.fit_stage(freqs, measured)
    assert worst < 1e-3
    assert params["cout"] == pytest.approx(KNOWN["cout"], rel=1e-2)


def test_stage_fit_stays_finite_on_nonsense():
    freqs = [1.96e9, 2.44e9, 2.92e9]
    measured = np.full((3, fit.LUMPED, fit.LUMPED), 1e3 + 1e3j)
    params, worst = fit.fit_stage(freqs, measured, iterations=30)
    assert all(math.isfinite(value) for value in params.values())
    assert worst > 0.1


# BANK

def test_bank_reads_each_bit():
    jw = 2j * math.pi * fit.CENTRE
    open_dd = 1e-3 + jw * 1e-12
    added = [(2e-5 * 2 ** bit, 10e-15 * 2 ** bit) for bit in fit.BITS]
    closed = [open_dd + g + jw * c for g, c in added]
    bank = fit.fit_bank(closed, open_dd)
    for bit, (g, c) in enumerate(added):
        assert bank[f"c{bit}"] == pytest.approx(c)
        assert bank[f"g{bit}"] == pytest.approx(g)
    closed_all = open_dd + sum(g + jw * c for g, c in added)
    assert fit.bank_check(bank, closed_all, open_dd) == pytest.approx(0, abs=1e-12)
    assert fit.bank_check(bank, closed_all * 1.01, open_dd) > 0.005


def test_bank_refuses_a_bit_that_adds_no_capacitance():
    jw = 2j * math.pi * fit.CENTRE
    open_dd = jw * 1e-12
    closed = [open_dd + jw * 10e-15] * 4 + [open_dd - jw * 1e-15]
    with pytest.raises(fit.FitError, match="bit 4"):
        fit.fit_bank(closed, open_dd)


# DETECTOR

def detector_inputs(cenv=1.4e-12, c1=2.2e-12, rf=900.0, chold=1.5e-12):
    def at(freq):
        jw = 2j * math.pi * freq
        return freq, 1 / (jw * cenv + 1 / (rf + 1 / (jw * c1)))

    levels = dict(env_on=0.68, i_on=115e-6, env_more=0.68 - 0.05 * math.log(1.2), i_more=138e-6,
                  hold_closed=0.68, hold_pushed=0.6825, env_pushed=0.6815, vbd_on=0.55)
    hold = (1e6, 1 / (2j * math.pi * 1e6 * chold))
    pedestal = dict(hold_end=0.6811, env_end=0.68, hold_lifted=0.8016, env_lifted=0.8)
    return levels, 0.55 + 0.01j, at(1e6), at(3e9), hold, pedestal


def test_detector_fit_recovers_each_element():
    detector = fit.fit_detector(*detector_inputs())
    assert detector["cenv"] == pytest.approx(1.4e-12, rel=1e-3)
    assert detector["c1"] == pytest.approx(2.2e-12, rel=1e-3)
    assert detector["rf"] == pytest.approx(900, rel=1e-3)
    assert detector["chold"] == pytest.approx(1.5e-12, rel=1e-6)
    assert detector["nut"] == pytest.approx(0.05, rel=1e-6)
    assert detector["itail"] == pytest.approx(115e-6)
    assert detector["gsw"] == pytest.approx(1e-6 / 0.001, rel=1e-6)
    assert detector["eps"] == pytest.approx(1.1e-3)
    assert detector["eps_slope"] == pytest.approx(0.5e-3 / 0.12)
    assert detector["k"] == pytest.approx(abs(0.55 + 0.01j))


@pytest.mark.parametrize("i_more", [100e-6, 115e-6])
def test_detector_refuses_a_tail_that_does_not_rise(i_more):
    levels, *rest = detector_inputs()
    levels["i_more"] = i_more
    with pytest.raises(fit.FitError, match="tail current"):
        fit.fit_detector(levels, *rest)


def test_detector_refuses_a_slope_that_is_no_follower():
    levels, *rest = detector_inputs()
    levels["env_more"] = levels["env_on"] - 1e-4
    with pytest.raises(fit.FitError, match="slope"):
        fit.fit_detector(levels, *rest)


def test_detector_refuses_a_lift_that_does_not_move_env():
    levels, gate, low, high, hold, pedestal = detector_inputs()
    pedestal["env_lifted"] = pedestal["env_end"] + 1e-3
    with pytest.raises(fit.FitError, match="did not lift"):
        fit.fit_detector(levels, gate, low, high, hold, pedestal)


def test_swing_law_from_two_levels():
    vq, nut, k, alpha, beta = 0.8, 0.05, 0.45, 1.1, 0.6
    linear = (0.4, 0.55)
    levels = [(swing, vq + nut * math.log(np.i0(k * alpha * swing ** beta / nut))) for swing in linear]
    real_top = alpha * linear[1] ** beta
    assert fit.fit_swing(vq, nut, *levels, real_top) == pytest.approx((alpha, beta, k), rel=1e-6)


def test_swing_law_refuses_levels_that_do_not_rise():
    with pytest.raises(fit.FitError, match="env rises"):
        fit.fit_swing(0.8, 0.05, (0.4, 0.9), (0.5, 0.89), 0.5)


def test_swing_law_refuses_growth_beyond_a_stage():
    vq, nut = 0.8, 0.05
    levels = [(swing, vq + nut * math.log(np.i0(0.5 * swing ** 3 / nut))) for swing in (0.4, 0.5)]
    with pytest.raises(fit.FitError, match="no detector's"):
        fit.fit_swing(vq, nut, *levels, 0.5)


def test_detector_level_follows_the_envelope_law(tmp_path):
    ngspice(tmp_path, "model_detector.sp", ["detector_level.txt"])
    level = rfmeas.read_printed(tmp_path / "detector_level.txt", ["v(env)", "v(hold)"])
    x = 0.5 * 0.4 / 0.04
    expected = 0.6 + 0.04 * math.log(np.i0(x))
    assert level["v(env)"] == pytest.approx(expected, abs=2e-4)
    assert level["v(hold)"] - level["v(env)"] == pytest.approx(1e-3, abs=1e-5)


# NETLISTS

def test_probe_core_brings_out_the_inner_nets_and_the_tail():
    lines = run.core_lines(CASES / "model_core.spice")
    probe = run.probe_core(lines)
    assert probe[0].split()[-4:] == list(run.PROBED)
    assert "X1 xdet_tail vbd vss vss" in " ".join(probe)
    assert "X2 vss vbd xdet_tail vss" in " ".join(probe)
    assert "X3 vdd xdet_gf xdet_fs vss" in " ".join(probe)
    assert "Vtail xdet_fs xdet_tail 0" in probe


def test_probe_core_needs_every_inner_net(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text((CASES / "model_core.spice").read_text().replace("xdet_gf", "xdet_gate"))
    with pytest.raises(run.ModelError, match="xdet_gf"):
        run.probe_core(run.core_lines(netlist))


def test_core_lines_need_the_core(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt lna_stage a b\n.ends\n")
    with pytest.raises(run.ModelError, match="does not define lna_core"):
        run.core_lines(netlist)


def test_comparator_cut_keeps_its_own_devices(monkeypatch):
    monkeypatch.setattr(run, "COMPARATOR_DEVICES", 2)
    cut = run.cut_comparator(run.core_lines(CASES / "model_core.spice"))
    assert cut[0] == ".subckt comparator env hold swap cmp_en det_en q vdd vss"
    names = [line.split()[0] for line in cut[1:-1]]
    assert names == ["X5", "X6", "Cw0", "Cw1", "Cw2"]
    assert "Cw1 xcmp_ina vss 2e-16" in cut


def test_comparator_cut_refuses_a_device_that_reaches_the_detector(monkeypatch):
    monkeypatch.setattr(run, "COMPARATOR_DEVICES", 1)
    with pytest.raises(run.ModelError, match="X2 reaches xdet_gf"):
        run.cut_comparator(run.core_lines(CASES / "model_core_leaky.spice"))


def test_comparator_cut_needs_a_whole_comparator():
    with pytest.raises(run.ModelError, match="comparator devices"):
        run.cut_comparator(run.core_lines(CASES / "model_core.spice"))


# SEARCH CLOCK

def test_search_clock_rises_where_the_bridged_source_did(tmp_path):
    deck = (run.DECKS / "model_search.sp").read_text().splitlines()
    clock = [line for line in deck if line.split()[:1] in (["Vclk_rate"], ["Aclock"]) or line.startswith(".model clock ")]
    assert len(clock) == 3
    (tmp_path / "clock.sp").write_text("search clock\n" + "\n".join(clock) + "\nRclk_rate clk_rate 0 1k\n"
                                       ".control\ntran 1n 100n\neprint clk_d > clock.txt\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", "clock.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env={"PATH": "/usr/local/bin:/usr/bin:/bin", "HOME": str(tmp_path)}, timeout=60)
    events = [line.split() for line in (tmp_path / "clock.txt").read_text().splitlines()
              if line.split()[1:2] in (["0s"], ["1s"])] if (tmp_path / "clock.txt").is_file() else []
    assert events, result.stdout + result.stderr
    rises = [float(time) for time, state in events if state == "1s"]
    falls = [float(time) for time, state in events if state == "0s" and float(time) > 0]
    assert rises[:5] == pytest.approx([10.15e-9 + 20e-9 * cycle for cycle in range(5)], abs=1e-12)
    assert falls[:4] == pytest.approx([20.15e-9 + 20e-9 * cycle for cycle in range(4)], abs=1e-12)


# TONE

def test_tone_of_minus_20_dbm():
    assert run.tone_volts(-20) == pytest.approx(2 * math.sqrt(2 * 50 * 1e-5))


# ONE DIE

# a mismatch draw moves vq of the small die by millivolts
VQ_AGREEMENT = 20e-6

def mismatch_header(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (kit / ".spiceinit").is_file():
        pytest.fail(f"{kit} holds no .spiceinit (check PDK_ROOT)")
    if not COILS.is_file():
        pytest.fail(f"{COILS} is missing (make coils)")
    shutil.copyfile(kit / ".spiceinit", folder / ".spiceinit")
    libraries = [("cornerMOSlv.lib", "mos_tt_mismatch"), ("cornerRES.lib", "res_typ_mismatch"),
                 ("cornerCAP.lib", "cap_typ_mismatch")]
    header = folder / "header.spice"
    header.write_text("".join(f".lib {kit / 'models' / name} {section}\n" for name, section in libraries)
                      + ".option seed=7 method=gear reltol=1e-4 rshunt=1e12\n.temp 27\n.param vdd=1.2 coil_rs=1\n"
                      + f'.include "{COILS}"\n')
    return header


def die_vq(folder, monkeypatch, patch=None):
    """vq of one sample of the small die as blocks.sp and envelope.sp measure it."""
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "model_die.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(mismatch_header(folder)))
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    monkeypatch.setattr(run, "COMPARATOR_DEVICES", 0)
    header, netlist = run.prepare(folder)
    if patch:
        subprocess.run(["patch", "-s", str(folder / "blocks.sp"), str(CASES / patch)], check=True)
    rfmeas.run_ngspice(folder / "blocks.sp", folder, ["detector.txt"])
    blocks = rfmeas.read_printed(folder / "detector.txt", ["env_on"])["env_on"]
    tone = run.envelope(folder, header, netlist, 31, 0, 1.2)["env_quiet"]
    return blocks, tone


def test_decks_of_a_sample_see_one_vq(tmp_path, monkeypatch):
    blocks, tone = die_vq(tmp_path, monkeypatch)
    assert tone - blocks == pytest.approx(0, abs=VQ_AGREEMENT)
    assert "X7 " not in (tmp_path / "die.spice").read_text()


def test_decks_in_two_orders_see_two_dies(tmp_path, monkeypatch):
    blocks, tone = die_vq(tmp_path, monkeypatch, "model_blocks_mirror_first.patch")
    assert abs(tone - blocks) > 10 * VQ_AGREEMENT


# SETTLED ENVELOPE LEVEL

@pytest.mark.parametrize("tau_ns", [3.0, 6.0, 12.0])
def test_settled_level_of_an_exponential(tau_ns):
    # window averages of level + step * exp(-t / tau) over three equal windows
    level, step, width = 0.7647, -0.0123, 2.459
    starts = [12.623, 15.082, 17.541]
    windows = [level + step * tau_ns / width * (math.exp(-start / tau_ns) - math.exp(-(start + width) / tau_ns))
               for start in starts]
    assert run.settled(windows) == pytest.approx(level, abs=1e-9)


def test_settled_windows_give_the_last():
    assert run.settled([0.5, 0.5, 0.5]) == 0.5


def test_slow_drift_below_the_floor_gives_the_last():
    # windows of an mc sample at ff_cold, rising by 0.0243 and 0.0329 mV
    windows = [0.9100000, 0.9100243, 0.9100572]
    assert run.settled(windows) == windows[-1]


@pytest.mark.parametrize("windows", [[0.50, 0.51, 0.50], [0.50, 0.51, 0.53], [0.50, 0.50, 0.51]])
def test_level_that_does_not_settle_is_refused(windows):
    with pytest.raises(run.ModelError):
        run.settled(windows)


def test_envelope_run_takes_the_search_numerics():
    """The swing law stands for the transistor search's env, so both runs share rule and step."""
    def numerics(path):
        text = path.read_text()
        steps = re.findall(r"^tran \S+ \S+ 0 (\S+)\s*$", text, re.MULTILINE)
        methods = re.findall(r"^\.option .*\bmethod=(\w+)", text, re.MULTILINE)
        tolerances = re.findall(r"^\.option .*\breltol=(\S+)", text, re.MULTILINE)
        assert len(steps) == 1 and len(methods) == 1 and len(tolerances) == 1, path
        return steps[0], methods[0], tolerances[0]

    search = numerics(ROOT / "benches" / "startup" / "search.sp")
    assert numerics(ROOT / "benches" / "model" / "envelope.sp") == search


# KEPT CODES OF THE MODEL SEARCH

def write_model_trace(path, samples, vdd=1.2):
    """A linearized model trace in the columns of the search deck's wrdata line, with samples (time,
    code) and zeros after the run's stop, as linearize pads it."""
    deck = (run.DECKS / "model_search.sp").read_text()
    match = re.search(rf"^wrdata {re.escape(run.SEARCH_TRACE)} (.+)$", deck, re.MULTILINE)
    assert match, f"model_search.sp writes no {run.SEARCH_TRACE}"
    names = match.group(1).split()
    time = np.arange(0, 1.5e-6, 1e-9)
    code = np.zeros_like(time, dtype=int)
    smp = np.zeros_like(time)
    for start, value in samples:
        smp[(time >= start) & (time < start + 40e-9)] = vdd
        code[(time >= start - 30e-9) & (time < start + 60e-9)] = value
    columns = {"v(smp)": smp, "v(env)": np.full_like(time, 0.7), "v(hold)": np.full_like(time, 0.7)}
    columns.update({f"v(c{bit})": vdd * ((code >> bit) & 1) for bit in range(5)})
    table = [columns.get(name, np.zeros_like(time)) for name in names]
    stop = time > 1.2e-6
    for column in table:
        column[stop] = 0
    np.savetxt(path, np.column_stack([time] + table), header="time " + " ".join(names), comments="")


def test_model_kept_codes_follow_the_sample_cycles(tmp_path):
    path = tmp_path / run.SEARCH_TRACE
    write_model_trace(path, [(60e-9, 0), (400e-9, 5), (900e-9, 21)])
    assert run.model_kept_codes(path, 1.2) == [5, 21]


def test_model_search_that_keeps_nothing(tmp_path):
    path = tmp_path / run.SEARCH_TRACE
    write_model_trace(path, [(60e-9, 0)])
    assert run.model_kept_codes(path, 1.2) == []


def test_model_trace_without_samples_fails(tmp_path):
    path = tmp_path / run.SEARCH_TRACE
    write_model_trace(path, [])
    with pytest.raises(rfmeas.MeasurementError, match="no rising edge"):
        run.model_kept_codes(path, 1.2)
