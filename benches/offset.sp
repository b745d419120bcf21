Osarel offset bench: comparator offset read through the detector

.param itone=2.9m ftone=2.44e9

* SUPPLY AND BIAS
Vsup vdd 0 {vdd}
Iref 0 iref 100u
Rref iref 0 100k
Xbias iref vb vbd vdd 0 bias_mirror

* TANK
* The stage is off and a tone current into d stands in for it, as in the hold bench. The hold
* is released after 20 ns of tracking, and the tone then moves by successive approximation,
* one level for the straight compares and one for the swapped ones.
Ltank d vdd 3n
Rtank d vdd 600
Btone vdd d i = {itone} * v(am) * sin(6.283185307 * {ftone} * time)
Rsrc rf 0 50
Rout out 0 50
Cpad out 0 0.2p

* CONTROLS
* Compares of 4 ns at 30 ns and every 26 ns after, alternating between the straight and the
* swapped inputs. swap changes 1 ns after a compare ends and about 20 ns before the next, as in
* the search. At ss_hot and ss_cold the swap gates need most of that time to settle, and with
* 6 ns the thresholds moved by several mV between variants of the swap gates.
Vhigh high_s 0 {vdd}
Vlow low_s 0 0
Rb0 low_s b0 1k
Rb1 low_s b1 1k
Rb2 low_s b2 1k
Rb3 low_s b3 1k
Rb4 high_s b4 1k
Rden high_s det_en 1k
Vsmp smp_s 0 dc {vdd} pwl(0 {vdd} 20n {vdd} 20.1n 0)
Rsmp smp_s smp 1k
Vcmp cmp_s 0 dc 0 pulse(0 {vdd} 30n 100p 100p 3.9n 26n)
Rcmp cmp_s cmp_en 1k
Vswap swap_s 0 dc 0 pulse(0 {vdd} 35n 100p 100p 25.9n 52n)
Rswap swap_s swap 1k
Rvb low_s vb_off 1k

Xcore rf s d out vb_off vbd b0 b1 b2 b3 b4 smp det_en swap cmp_en q vdd 0 lna_core
Rs s 0 1
Cq q 0 5f

* TONE LEVELS
* Each compare moves its own level (ls straight, lc swapped, in parts of the start amplitude)
* by a step that halves every second compare, down when q says env was above the threshold.
* The tone takes the other level as soon as a compare ends, 21.5 ns before the next one.
* The first step of 0.086 is about 12 mV of env at tt, so five compares of each kind reach
* +-22 mV. The highest miss and the lowest hit then lie 0.7 to 2.1 mV apart, as hold also drifts
* between compares, much as the 16 ns steps of the earlier ramp deck did.
Vsel sel 0 dc 0 pulse(0 1 34.5n 200p 200p 25.8n 52n)
Vwin_s win_s 0 dc 0 pulse(0 1 35n 100p 100p 3.9n 52n)
Vwin_c win_c 0 dc 0 pulse(0 1 61n 100p 100p 3.9n 52n)
Vstep step 0 pwl(0 0.0215 66n 0.0215 66.1n 0.01075 118n 0.01075 118.1n 0.005375
+ 170n 0.005375 170.1n 0.0026875)
Bls 0 ls i = 1e-3 * v(step) * v(win_s) * (1 - 2 * v(q) / {vdd})
Cls ls 0 1p
Blc 0 lc i = 1e-3 * v(step) * v(win_c) * (2 * v(q) / {vdd} - 1)
Clc lc 0 1p
Bam am 0 v = 1 + v(ls) * (1 - v(sel)) + v(lc) * v(sel)

* The carrier sets the time step. The trapezoidal rule at reltol 1e-3 moved no threshold by more
* than 0.094 mV from the header's Gear rule at tt and ff_cold (Numerics of the plain decks, Offset
* deck). The step stays at 25 ps, because at 30 ps a mismatch sample already took another
* decision and its offset moved by 0.8 mV.
.option reltol=1e-3 method=trap klu

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 10p 270n 0 25p
wrdata offset.txt v(xcore.env) v(xcore.hold) v(q) v(cmp_en) v(swap) v(am)
.endc
.end
