Osarel offset bench: comparator offset read through the detector

.param itone=2.9m ftone=2.44e9

* SUPPLY AND BIAS
Vsup vdd 0 {vdd}
Iref 0 iref 100u
Rref iref 0 100k
Xbias iref vb vbd vdd 0 bias_mirror

* TANK
* The stage is off and a tone current into d stands in for it, as in the hold bench. After
* 100 ns of tracking the hold is released, the tone drops by 16 % and then rises to 20 % above
* its start over 800 ns, so env sweeps about -25 to +25 mV across the held level while the
* comparator decides every 16 ns.
Ltank d vdd 3n
Rtank d vdd 600
Vam am 0 pwl(0 1 105n 1 110n 0.84 120n 0.84 920n 1.2)
Btone vdd d i = {itone} * v(am) * sin(6.283185307 * {ftone} * time)
Rsrc rf 0 50
Rout out 0 50
Cpad out 0 0.2p

* CONTROLS
* Compares of 4 ns at 125 ns and every 16 ns after, alternating between the straight and the
* swapped inputs. swap changes 6 ns after a compare ends and 6 ns before the next, so that env
* has recovered from the latch's kick. At 8 ns a compare still saw the kick of the one before,
* and at ss_hot half of 30 samples decided more than once along the ramp (extracted core).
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
Vcmp cmp_s 0 dc 0 pulse(0 {vdd} 125n 100p 100p 3.9n 16n)
Rcmp cmp_s cmp_en 1k
Vswap swap_s 0 dc 0 pulse(0 {vdd} 135n 100p 100p 15.9n 32n)
Rswap swap_s swap 1k
Rvb low_s vb_off 1k

Xcore rf s d out vb_off vbd b0 b1 b2 b3 b4 smp det_en swap cmp_en q vdd 0 lna_core
Rs s 0 1
Cq q 0 5f

* The carrier sets the time step, so the search deck's setting serves here too.
.option reltol=1e-3 method=trap

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 10p 922n 0 25p
wrdata offset.txt v(xcore.env) v(xcore.hold) v(q) v(cmp_en) v(swap) v(am)
.endc
.end
