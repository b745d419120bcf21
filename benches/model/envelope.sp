Osarel model fit: detector levels with the tone, in the whole extracted circuit

* Runs in the bench's run folder, which holds envelope.inc (corner, the extracted netlist of
* blocks.sp, and the two codes of this run) from benches/model/run.py. The stage drives the tank from
* the -20 dBm tone, so the tank's swing is the real one, compression included, and env follows it.
* The detector runs throughout with smp low, as at the search's compares, and the code rises from
* the low one to the top at 20 ns, so that env climbs, which the follower does fast. With smp high
* the hold switch charged hold from env so slowly at ss_cold that env still rose by 2.5 mV in
* each of the low code's last windows, and the fit could not find its level.
.include "envelope.inc"

* SUPPLY AND REFERENCE
Vsup vdd_s 0 {vdd}
Lfeed vdd_s vdd_f 0.5n
Rfeed vdd_f vdd 0.5
Iref 0 iref_s 100u
Rref iref_s 0 100k
Rref_s iref_s iref 1

* TONE
.param tone_v = {2 * sqrt(2 * 50 * 1m * pwr(10, -20 / 10))}
Vin src 0 dc 0 sin(0 {tone_v} 2.44g)
Rsrc src rfin 50
Cpad_in rfin 0 0.2p
Rload rfout 0 50
Cpad_out rfout 0 0.2p

* CONTROLS
.param t_top = 20n
Vb0 b0 0 pwl(0 {low0} {t_top} {low0} {t_top + 0.1n} {top0})
Vb1 b1 0 pwl(0 {low1} {t_top} {low1} {t_top + 0.1n} {top1})
Vb2 b2 0 pwl(0 {low2} {t_top} {low2} {t_top + 0.1n} {top2})
Vb3 b3 0 pwl(0 {low3} {t_top} {low3} {t_top + 0.1n} {top3})
Vb4 b4 0 pwl(0 {low4} {t_top} {low4} {t_top + 0.1n} {top4})
Vhigh high 0 {vdd}
Vlow low 0 0
Cq q 0 5f

Xcore rf s d rfout vb vbd b0 b1 b2 b3 b4 low high low low q vdd 0 lna_core
Xmirror iref vb vbd vdd 0 bias_mirror
Xcoils rfin rf s 0 vdd d 0 coils

* The law stands for the transistor search's env, so this run takes the search's rule and step.
* At 25 ps the model kept codes 8 and 18 at ff_cold where the search keeps 6 and 12 (Model search
* against the transistor search at ff_cold, Step of the envelope run).
.option reltol=1e-3 method=trap

.control
set num_threads=1
tran 0.1n 40n 0 18p
meas tran env_quiet find v(xcore.env) at=0

* SETTLING WINDOWS
* env is still settling at the end of each code (a time constant of 5 to 7 ns). Three windows of
* six carrier periods close each code, and benches/model/run.py takes the level they approach.
meas tran low_1 avg v(xcore.env) from=12.623n to=15.082n
meas tran low_2 avg v(xcore.env) from=15.082n to=17.541n
meas tran low_3 avg v(xcore.env) from=17.541n to=20n
meas tran top_1 avg v(xcore.env) from=32.623n to=35.082n
meas tran top_2 avg v(xcore.env) from=35.082n to=37.541n
meas tran top_3 avg v(xcore.env) from=37.541n to=40n
meas tran d_top_peak max v(d) from=30n to=40n
meas tran d_top_mean avg v(d) from=30n to=40n
let swing_top = d_top_peak - d_top_mean
print low_1 low_2 low_3 top_1 top_2 top_3 swing_top env_quiet > envelope_levels.txt
.endc
.end
