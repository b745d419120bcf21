Osarel hold search bench: the hold through eight codes of compares with swap and no code kept

.param itone=2.9m ftone=2.44e9
* lead: env's level above hold that a servo sets after tracking, before the compares (volts).
* The control section runs the deck twice: with no lead for the hold error, and with 5 mV, as
* on a slope that rises by less than the keep level, for the hold's creep toward env.
.param lead=0 servo=0

* SUPPLY AND BIAS
Vsup vdd 0 {vdd}
Iref 0 iref 100u
Rref iref 0 100k
Xbias iref vb vbd vdd 0 bias_mirror

* TANK
* As in the hold bench, a tone current into d stands in for the stage. Its amplitude is
* 1 + v(trim), and trim moves only while the servo runs.
Ltank d vdd 3n
Rtank d vdd 600
Btone vdd d i = {itone} * (1 + v(trim)) * sin(6.283185307 * {ftone} * time)
Rsrc rf 0 50
Rout out 0 50
Cpad out 0 0.2p

* LEAD SERVO
* From 100 to 180 ns, after smp has fallen and before the first compare, trim integrates env
* - hold - lead with a time constant near 15 ns (env moves about 0.13 V per unit of amplitude),
* and then holds. Its carrier ripple averages out over about 40 periods.
Vwin win 0 pwl(0 0 100n 0 100.1n 1 180n 1 180.1n 0)
Btrim 0 trim i = {servo} * 5e-4 * ({lead} - v(xcore.env) + v(xcore.hold)) * v(win)
Ctrim trim 0 1p

* CONTROLS
* After 100 ns of tracking, eight codes of the search sequence run with no code kept, the first
* compare 100 ns after smp falls: cmp_en high in COMPARE_A and COMPARE_B, and swap changing once
* a code, at the start of SWAP. Each code takes six 20 ns cycles.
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
Vcmp_a cmp_a 0 dc 0 pulse(0 {vdd} 200n 100p 100p 19.9n 120n 8)
Vcmp_b cmp_s cmp_a dc 0 pulse(0 {vdd} 260n 100p 100p 19.9n 120n 8)
Rcmp cmp_s cmp_en 1k
Vswap swap_s 0 dc 0 pulse(0 {vdd} 240n 100p 100p 119.9n 240n 4)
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
* env and hold are read over 20 ns before the first compare and after the last code, 50 carrier
* periods (20.49 ns) each
tran 10p 1182n 0 25p
meas tran env_start avg v(xcore.env) from=170n to=190.49n
meas tran hold_start avg v(xcore.hold) from=170n to=190.49n
meas tran env_end avg v(xcore.env) from=1160n to=1180.49n
meas tran hold_end avg v(xcore.hold) from=1160n to=1180.49n
let hold_err_start_mv = 1000 * (hold_start - env_start)
let hold_err_end_mv = 1000 * (hold_end - env_end)
let hold_drift_code_mv = (hold_err_end_mv - hold_err_start_mv) / 8
print hold_err_start_mv hold_err_end_mv hold_drift_code_mv
alterparam lead=5m
alterparam servo=1
reset
tran 10p 1182n 0 25p
meas tran env_start avg v(xcore.env) from=170n to=190.49n
meas tran hold_start avg v(xcore.hold) from=170n to=190.49n
meas tran env_end avg v(xcore.env) from=1160n to=1180.49n
meas tran hold_end avg v(xcore.hold) from=1160n to=1180.49n
let lead_start_mv = 1000 * (env_start - hold_start)
let lead_end_mv = 1000 * (env_end - hold_end)
let hold_creep_mv = 1000 * (hold_end - hold_start)
print lead_start_mv lead_end_mv hold_creep_mv
.endc
.end
