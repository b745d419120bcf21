Osarel detector bench: envelope level, slope, ripple and hold error through a search

* The block's own schematic, for design work: this bench carries no row.
.include "$ROOT/blocks/env_detector.sp"
.include "$ROOT/blocks/strongarm.sp"

.param amp=0.4 rtank=400 ftone=2.44e9
.param tstep={9516/ftone}

* SUPPLY AND REFERENCE
Vsup vdd 0 {vdd}
Iref 0 iref 100u
Rref iref 0 100k
Xbias iref vb vbd vdd 0 bias_mirror

* TANK
* A parallel tank stands in for the stage's load. The second source raises the tone by
* 1 dB in phase with the first, so that the last code of the search is a better one.
Ltank vdd d 3n
Ctank d 0 1.4p
Rtank d vdd {rtank}
Itone 0 d dc 0 ac 1 sin(0 {amp/rtank} {ftone} 0)
Istep 0 d dc 0 sin(0 {0.122*amp/rtank} {ftone} {tstep})

* SEARCH CONTROLS
* det_en and smp rise at 20 ns and smp falls after 20 cycles. A lost code then takes six
* 20 ns cycles (SET, COMPARE_A, SETTLE_A, SWAP, COMPARE_B, SETTLE_B), and a kept one adds
* two SAMPLE cycles and RELEASE. swap changes once a code, at the start of SWAP. Only code 30,
* the one after the tone step, is kept, so smp is high again from 4020 to 4060 ns.
Vden den_s 0 dc 0 pwl(0 0 20n 0 20.1n {vdd})
Rden den_s det_en 1k
Vsmp smp_s 0 dc 0 pwl(0 0 20n 0 20.1n {vdd} 420n {vdd} 420.1n 0 4020n 0 4020.1n {vdd} 4060n {vdd} 4060.1n 0)
Rsmp smp_s smp 1k
Vcmp_a cmp_a 0 dc 0 pulse(0 {vdd} 440n 100p 100p 19.9n 120n 30)
Vcmp_b cmp_s cmp_a dc 0 pulse(0 {vdd} 500n 100p 100p 19.9n 120n 30)
Rcmp cmp_s cmp_en 1k
Vswap swap_s 0 dc 0 pulse(0 {vdd} 480n 100p 100p 119.9n 240n 15)
Rswap swap_s swap 1k

* DETECTOR AND ITS LOAD
Xdet d env hold smp det_en vbd vdd 0 env_detector
Xcmp env hold swap cmp_en det_en q vdd 0 strongarm

.control
set num_threads=1

* NOMINAL TONE
* The detector starts from its disabled operating point (det_en and smp low at time 0).
tran 10p 4080n 0 10p
let vh = v(vdd)[0]
set vhigh = "$&vh"
meas tran env_v avg v(env) from=548n to=556.197n
meas tran hold_v avg v(hold) from=548n to=556.197n
meas tran ripple pp v(env) from=548n to=556.197n
meas tran tank_pp pp v(d) from=548n to=556.197n
meas tran env_end avg v(env) from=3888n to=3896.197n
meas tran hold_end avg v(hold) from=3888n to=3896.197n
meas tran env_kept avg v(env) from=4068n to=4076.197n
meas tran hold_kept avg v(hold) from=4068n to=4076.197n
set env_v = "$&env_v"
set hold_v = "$&hold_v"
set ripple = "$&ripple"
set tank_pp = "$&tank_pp"
set env_end = "$&env_end"
set hold_end = "$&hold_end"
set env_kept = "$&env_kept"
set hold_kept = "$&hold_kept"

* ONE DB UP
alterparam amp=0.4488
reset
tran 10p 560n 0 10p
meas tran env_up avg v(env) from=548n to=556.197n
set env_up = "$&env_up"

* LARGEST TONE
alterparam amp=0.6
reset
tran 10p 560n 0 10p
meas tran env_large avg v(env) from=548n to=556.197n
meas tran hold_large avg v(hold) from=548n to=556.197n
set env_large = "$&env_large"
set hold_large = "$&hold_large"

* DETECTOR OFF AND ON
op
ac lin 601 2.3e9 2.6e9
meas ac f_off when vp(d)=0
set f_off = "$&f_off"
alter vden dc = $vhigh
alter vsmp dc = $vhigh
op
set env_quiet = "$&v(env)"
ac lin 601 2.3e9 2.6e9
meas ac f_on when vp(d)=0

* FIGURES
* A measurement that fails leaves its figure unprinted, which the sign-off reads as a failure.
let tank_pk_v = $tank_pp / 2
let env_quiet_v = $env_quiet
let env_rise_v = $env_v - $env_quiet
let env_rise_large_v = $env_large - $env_quiet
let env_ripple_mv = 1000 * $ripple
let slope_mv_db = 1000 * ($env_up - $env_v)
let hold_err_mv = 1000 * ($hold_v - $env_v)
let hold_err_end_mv = 1000 * ($hold_end - $env_end)
let hold_err_large_mv = 1000 * ($hold_large - $env_large)
let hold_err_kept_mv = 1000 * ($hold_kept - $env_kept)
let hold_drift_mv = 1000 * ($hold_end - $hold_v)
let tank_shift_pct = 100 * (f_on - $f_off) / $f_off
print tank_pk_v env_quiet_v env_rise_v env_rise_large_v
print env_ripple_mv slope_mv_db
print hold_err_mv hold_err_end_mv hold_err_large_mv hold_err_kept_mv hold_drift_mv
print tank_shift_pct
.endc
.end
