Osarel model fit: detector levels with the tone, on the detector cut from the extracted core

* Runs in the bench's run folder, which holds tone.inc (corner, the detector's devices and wiring
* cut from the extracted core, and the swings and bias of this run) from benches/model/run.py.
* The tank is a source, because the detector alone is measured here.
.include "tone.inc"

* SUPPLY AND BIAS
Vsup vdd 0 {vdd}
Vbd vbd 0 {tail_bias}

* TANK
* No tone for 100 ns, then the lower swing, then the higher, each for 100 ns
Vam am 0 pwl(0 0 100n 0 100.1n {swing_low} 200n {swing_low} 200.1n {swing_high})
Btank d 0 v = {vdd} + v(am) * sin(6.283185307 * 2.44e9 * time)

* CONTROLS
Vden det_en 0 {vdd}
Vsmp smp 0 {vdd}

Xdet d env hold smp det_en vbd vdd 0 detector

.option reltol=1e-3 method=trap

.control
set num_threads=1
tran 0.1n 300n 0 40p
meas tran env_none avg v(env) from=80n to=100n
meas tran env_low avg v(env) from=180n to=200n
meas tran env_high avg v(env) from=280n to=300n
print env_none env_low env_high > tone_levels.txt
.endc
.end
