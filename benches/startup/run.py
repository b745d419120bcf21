import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from tools import rfmeas

CENTRE = 2.44e9
TONE_DBM = -20
CODES = range(32)
SOURCE_OHMS = 50


# DECK PARTS

def preamble(title):
    return f"""{title}
.include "{os.environ['SIGNOFF_HEADER']}"
.include "{os.environ['SIGNOFF_NETLIST']}"
.include "{ROOT}/blocks/osarel.sp"

* SUPPLY AND REFERENCE
Vsup vdd_s 0 {{vdd}}
Lfeed vdd_s vdd_f 0.5n
Rfeed vdd_f vdd 0.5
Iref 0 iref_s 100u
Rref iref_s 0 100k
Rref_s iref_s iref 1

* PORTS
Cpad_in rfin 0 0.2p
Cpad_out rfout 0 0.2p

Xdut rfin rfout iref b0 b1 b2 b3 b4 smp det_en swap cmp_en q vdd 0 osarel
"""


def static_controls(code):
    lines = ["* CONTROLS", "Vhigh high_s 0 {vdd}", "Vlow low_s 0 0"]
    for bit in range(5):
        level = "high_s" if (code >> bit) & 1 else "low_s"
        lines.append(f"Rb{bit} {level} b{bit} 1k")
    for name in ("smp", "det_en", "swap", "cmp_en"):
        lines.append(f"R{name} low_s {name} 1k")
    return "\n".join(lines) + "\n"


def small_signal_deck(code):
    return preamble(f"Osarel small-signal run at code {code}") + static_controls(code) + """
Vin src 0 dc 0 ac 1
Rsrc src rfin 50
Vout load 0 dc 0 ac 0
Rload load rfout 50

.option sparse
.control
set wr_vecnames
set wr_singlescale
ac lin 81 2.40e9 2.48e9
wrdata band_fwd.txt v(rfin) v(rfout)
alter Vin ac = 0
alter Vout ac = 1
ac lin 81 2.40e9 2.48e9
wrdata band_rev.txt v(rfin) v(rfout)
alter Vin ac = 1
alter Vout ac = 0
noise v(rfout) Vin lin 3 2.43e9 2.45e9 1
setplot previous
wrdata noise.txt onoise_spectrum onoise_rsrc
.endc
.end
"""


def all_codes_deck():
    codes = " ".join(str(code) for code in CODES)
    bits = []
    for bit in range(5):
        weight = 2 ** bit
        bits.append(f"    let level = vhigh * (floor($code / {weight}) - 2 * floor($code / {2 * weight}))\n"
                    f"    alter Vb{bit} dc = level")
    sources = "\n".join(f"Vb{bit} b{bit}_s 0 0\nRb{bit} b{bit}_s b{bit} 1k" for bit in range(5))
    return preamble("Osarel gain at 2.44 GHz for every bank code") + f"""
* CONTROLS
{sources}
Vlow low_s 0 0
Rsmp low_s smp 1k
Rdet_en low_s det_en 1k
Rswap low_s swap 1k
Rcmp_en low_s cmp_en 1k

Vin src 0 dc 0 ac 1
Rsrc src rfin 50
Rload rfout 0 50

.control
set wr_vecnames
set wr_singlescale
foreach code {codes}
    let vhigh = @Vsup[dc]
{chr(10).join(bits)}
    ac lin 3 2.43e9 2.45e9
    set file = "code_{{$code}}.txt"
    wrdata $file v(rfin) v(rfout)
    destroy all
end
.endc
.end
"""


def search_deck(stop):
    vvp = ROOT / "build" / "logic" / "peak_search_cosim.vvp"
    if not vvp.is_file():
        raise rfmeas.MeasurementError(f"{vvp} is missing (make logic)")
    tone = 2 * (2 * SOURCE_OHMS * 1e-3 * 10 ** (TONE_DBM / 10)) ** 0.5
    return preamble("Osarel start-up search from reset") + f"""
* TONE
Vin src 0 dc 0 sin(0 {tone:.6g} {CENTRE:g})
Rsrc src rfin 50
Rload rfout 0 50

* CLOCK AND RESET
Vclk clk_s 0 pulse(0 {{vdd}} 10n 100p 100p 9.9n 20n)
Rclk clk_s clk 1k
Vrst rst_s 0 pwl(0 0 45n 0 45.1n {{vdd}})
Rrst rst_s rst_n 1k
Cq q 0 2f

* SEARCH LOGIC
Abridge_in [q rst_n clk] [q_d rst_d clk_d] bridge_in
.model bridge_in adc_bridge(in_low={{vdd / 2}} in_high={{vdd / 2}} rise_delay=100p fall_delay=100p)
Asearch [q_d rst_d clk_d] [done_d cmp_en_d swap_d smp_d det_en_d c4_d c3_d c2_d c1_d c0_d] search
.model search d_cosim simulation="ivlng" sim_args=["{vvp}"]
Abridge_out [done_d cmp_en_d swap_d smp_d det_en_d c4_d c3_d c2_d c1_d c0_d]
+ [done cmp_en_o swap_o smp_o det_en_o c4 c3 c2 c1 c0] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd / 2}} t_rise=100p t_fall=100p)
Rb0 c0 b0 1k
Rb1 c1 b1 1k
Rb2 c2 b2 1k
Rb3 c3 b3 1k
Rb4 c4 b4 1k
Rsmp smp_o smp 1k
Rdet_en det_en_o det_en 1k
Rswap swap_o swap 1k
Rcmp_en cmp_en_o cmp_en 1k

* The carrier sets the time step. The trapezoidal rule with reltol 1e-3 takes a quarter
* of the points of gear with 1e-4 and moves the detector levels by under 1 mV, the same
* for every code (300 ns from reset at tt, compared by reading both traces).
.option reltol=1e-3 method=trap

.control
set wr_vecnames
set wr_singlescale
save v(c0) v(c1) v(c2) v(c3) v(c4) v(done) v(smp) v(det_en) v(swap) v(cmp_en) v(q)
+ v(xdut.xcore.env) v(xdut.xcore.hold)
tran 10n {stop:g} 0 25p
linearize
wrdata search.txt v(c0) v(c1) v(c2) v(c3) v(c4) v(done) v(smp) v(det_en) v(xdut.xcore.env) v(xdut.xcore.hold)
.endc
.end
"""


# RUNS

def simulate(folder, name, deck, outputs):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    rfmeas.run_ngspice(path, folder, outputs)


def gain_at_centre(path):
    sweep = rfmeas.read_wrdata(path, ["v(rfout)"])
    return float(rfmeas.db(2 * rfmeas.value_at(sweep.scale, sweep["v(rfout)"], CENTRE)))


def small_signal(folder, code):
    simulate(folder, "small_signal", small_signal_deck(code), ["band_fwd.txt", "band_rev.txt", "noise.txt"])
    freq, s = rfmeas.s_from_runs(folder / "band_fwd.txt", folder / "band_rev.txt", "v(rfin)", "v(rfout)")
    s21_db = float(rfmeas.db(rfmeas.value_at(freq, s[:, 1, 0], CENTRE)))
    s11_db, _, s11_freq = rfmeas.worst(rfmeas.db(s[:, 0, 0]), "max", freq)

    noise = rfmeas.read_wrdata(folder / "noise.txt", ["onoise_spectrum", "onoise_rsrc"])
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    nf = rfmeas.noise_figure(noise["onoise_spectrum"], noise["onoise_rsrc"], kelvin)
    nf_db = float(rfmeas.value_at(noise.scale, nf, CENTRE))
    return s21_db, s11_db, s11_freq, nf_db


def search(folder):
    stop = 45e-9 + 240 * 20e-9
    simulate(folder, "search", search_deck(stop), ["search.txt"])
    bits = [f"v(c{bit})" for bit in range(5)]
    trace = rfmeas.read_wrdata(folder / "search.txt", ["v(done)"] + bits)
    high = float(os.environ["SIGNOFF_VDD"]) / 2
    if trace["v(done)"][-1] < high:
        raise rfmeas.MeasurementError("the search did not finish (done is low at the end)")
    return sum(1 << bit for bit, name in enumerate(bits) if trace[name][-1] > high)


def every_code(folder):
    outputs = [f"code_{code}.txt" for code in CODES]
    simulate(folder, "all_codes", all_codes_deck(), outputs)
    return [gain_at_centre(folder / name) for name in outputs]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    # ngspice runs as a child process, so its CPU time is the children's
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    code = search(folder)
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


if __name__ == "__main__":
    try:
        main()
    except (rfmeas.MeasurementError, KeyError) as error:
        sys.exit(f"startup: {error}")
