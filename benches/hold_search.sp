Osarel hold search bench: hold error through eight codes of compares with swap

.param itone=2.9m ftone=2.44e9

* SUPPLY AND BIAS
Vsup vdd 0 {vdd}
Iref 0 iref 100u
Rref iref 0 100k
Xbias iref vb vbd vdd 0 bias_mirror

* TANK
* As in the hold bench, a tone current into d stands in for the stage, at one level.
Ltank d vdd 3n
Rtank d vdd 600
Itone vdd d dc 0 sin(0 {itone} {ftone} 0)
Rsrc rf 0 50
Rout out 0 50
Cpad out 0 0.2p

* CONTROLS
* After 100 ns of tracking, eight codes of the search sequence run with no code kept:
* cmp_en high in COMPARE_A and COMPARE_B, and swap changing once a code, at the start of SWAP.
* Each code takes six 20 ns cycles.
Vhigh high_s 0 {vdd}
Vlow low_s 0 0
Rb0 low_s b0 1k
Rb1 low_s b1 1k
Rb2 low_s b2 1k
Rb3 low_s b3 1k
Rb4 high_s b4 1k
Rden high_s det_en 1k
Vsmp smp_s 0 dc {vdd} pwl(0 {vdd} 100n {vdd} 100.1n 0)
Rsmp smp_s smp 1k
Vcmp_a cmp_a 0 dc 0 pulse(0 {vdd} 140n 100p 100p 19.9n 120n 8)
Vcmp_b cmp_s cmp_a dc 0 pulse(0 {vdd} 200n 100p 100p 19.9n 120n 8)
Rcmp cmp_s cmp_en 1k
Vswap swap_s 0 dc 0 pulse(0 {vdd} 180n 100p 100p 119.9n 240n 4)
Rswap swap_s swap 1k
Rvb low_s vb_off 1k

Xcore rf s d out vb_off vbd b0 b1 b2 b3 b4 smp det_en swap cmp_en q vdd 0 lna_core
Rs s 0 1
Cq q 0 5f

* At reltol 1e-3 the trapezoidal rule moved hold_err_end_mv by 0.17 mV from the header's Gear
* rule at ff_cold. At 1e-4 it stayed within 0.1 mV at tt and ff_cold, for two thirds of Gear's CPU
* time (Numerics of the plain decks, Hold search deck).
.option method=trap reltol=1e-4

.control
set num_threads=1
tran 10p 1122n 0 25p
meas tran env_start avg v(xcore.env) from=110n to=130.082n
meas tran hold_start avg v(xcore.hold) from=110n to=130.082n
meas tran env_end avg v(xcore.env) from=1100n to=1120.082n
meas tran hold_end avg v(xcore.hold) from=1100n to=1120.082n
let hold_err_start_mv = 1000 * (hold_start - env_start)
let hold_err_end_mv = 1000 * (hold_end - env_end)
let hold_drift_code_mv = (hold_err_end_mv - hold_err_start_mv) / 8
print hold_err_start_mv hold_err_end_mv hold_drift_code_mv
.endc
.end
