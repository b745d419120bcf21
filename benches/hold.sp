Osarel hold bench: signed hold error after tracking and after a 1 dB step

.param itone=2.9m ftone=2.44e9 tsample=40n
.param tstep={322/ftone}

* SUPPLY AND BIAS
Vsup vdd 0 {vdd}
Iref 0 iref 100u
Rref iref 0 100k
Xbias iref vb vbd vdd 0 bias_mirror

* TANK
* The stage is off (vb at vss) and a tone current into d stands in for it, against a 3 nH
* load coil with the loss of the stage's own tank. The second source raises the tone by
* 1 dB in phase with the first, as a better code does during a search.
Ltank d vdd 3n
Rtank d vdd 600
Itone vdd d dc 0 sin(0 {itone} {ftone} 0)
Istep vdd d dc 0 sin(0 {0.122*itone} {ftone} {tstep})
Rsrc rf 0 50
Rout out 0 50
Cpad out 0 0.2p

* CONTROLS
* det_en and smp are high from the operating point, smp falls after 100 ns of tracking and
* rises again 100 ns after the step for the two SAMPLE cycles of a kept code.
Vhigh high_s 0 {vdd}
Vlow low_s 0 0
Rb0 low_s b0 1k
Rb1 low_s b1 1k
Rb2 low_s b2 1k
Rb3 low_s b3 1k
Rb4 high_s b4 1k
Rden high_s det_en 1k
Vsmp smp_s 0 dc {vdd} pwl(0 {vdd} 100n {vdd} 100.1n 0 232n 0 232.1n {vdd} {232n+tsample} {vdd} {232.1n+tsample} 0)
Rsmp smp_s smp 1k
Rswap low_s swap 1k
Rcmp low_s cmp_en 1k
Rvb low_s vb_off 1k

Xcore rf s d out vb_off vbd b0 b1 b2 b3 b4 smp det_en swap cmp_en q vdd 0 lna_core
Rs s 0 1

* The trapezoidal rule at reltol 1e-3 and a 35 ps maximum step keeps the rows' hold errors
* within 0.064 mV of the header's Gear rule at reltol 1e-4 at tt, ss_cold and ff_cold, while env_v
* and tank_pk_v lie 0.3 to 7 mV off, as the rule detunes the tank at the longer step (Numerics of
* the plain decks, Maximum step). At 40 ps the step error read 0.109 mV low at ss_cold.
.option reltol=1e-3 method=trap klu

.control
set num_threads=1
* the sample's width, equal to tsample; the step's hold is read from 20 ns after it, over ten
* carrier periods
let width = 40e-9
let start = 232e-9 + width + 20e-9
let stop = start + 4.098e-9
tran 10p $&stop 0 35p
meas tran env_track avg v(xcore.env) from=110n to=130.082n
meas tran hold_track avg v(xcore.hold) from=110n to=130.082n
meas tran tank_pp pp v(d) from=110n to=130.082n
meas tran env_step avg v(xcore.env) from=$&start to=$&stop
meas tran hold_step avg v(xcore.hold) from=$&start to=$&stop
let tank_pk_v = tank_pp / 2
let env_v = env_track
let hold_err_track_mv = 1000 * (hold_track - env_track)
let hold_err_step_mv = 1000 * (hold_step - env_step)
let env_step_mv = 1000 * (env_step - env_track)
print tank_pk_v env_v env_step_mv hold_err_track_mv hold_err_step_mv
.endc
.end
