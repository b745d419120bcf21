Osarel model fit: block simulations of the extracted core and bias mirror

* Runs in the bench's run folder, which holds blocks.inc (corner, the extracted netlist less its
* shorted dummies, and lna_core_probe, the extracted core with env, hold, fs and gf brought out
* as ports). Every result is written to a file that benches/model/run.py reads.
.include "blocks.inc"

* Newton from the initial guess does not converge here (400 iterations were tried), so every
* operating point ended in gmin stepping after 100 wasted iterations. The deck goes to gmin
* stepping at once.
.option noopiter

* SUPPLIES
* The tank node is held by a source of its own at vdd.
Vvdd vdd 0 dc {vdd} ac 0
Vmirror vdd_m 0 {vdd}
Iref 0 iref 100u
Rref iref 0 100k
Vshift vbd_m vbd 0

* PORTS
Vrf rf 0 dc 0 ac 0
Vs s 0 dc 0 ac 0
Vd d 0 dc {vdd} ac 0
Vout out 0 dc 0 ac 0

* CONTROLS
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
Vden det_en 0 0
Vsmp smp 0 dc 0 pwl(0 {vdd} 60n {vdd} 60.1n 0)
Vswap swap 0 0
Vcmp cmp_en 0 0
Cq q 0 5f

* INNER NETS
Ienv 0 env dc 0 ac 0
Ihold 0 hold dc 0 ac 0
Ifs 0 xdet_fs dc 0
Cfs xdet_fs 0 1a
Cgf xdet_gf 0 1a

* The kit draws mismatch per device in netlist order, so the core comes before the mirror here
* as in envelope.sp and the chip, and both decks simulate one die.
Xcore rf s d out vb vbd b0 b1 b2 b3 b4 smp det_en swap cmp_en q vdd 0 env hold xdet_fs xdet_gf lna_core_probe
Xbias iref vb vbd_m vdd_m 0 bias_mirror

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* every analysis starts a plot of its own, so levels pass between them as variables
op
let supply = v(vdd)
set high = "$&supply"

* Y PARAMETERS OF THE CORE, EVERY BIT OPEN
* vdd is a port too, because the supply feed outside the core moves the tank
alter @vrf[acmag] = 1
ac lin 3 1.96g 2.92g
wrdata y_rf.txt i(vrf) i(vs) i(vd) i(vout) i(vvdd)
alter @vrf[acmag] = 0
alter @vs[acmag] = 1
ac lin 3 1.96g 2.92g
wrdata y_s.txt i(vrf) i(vs) i(vd) i(vout) i(vvdd)
alter @vs[acmag] = 0
alter @vd[acmag] = 1
ac lin 3 1.96g 2.92g
wrdata y_d.txt i(vrf) i(vs) i(vd) i(vout) i(vvdd)
alter @vd[acmag] = 0
alter @vout[acmag] = 1
ac lin 3 1.96g 2.92g
wrdata y_out.txt i(vrf) i(vs) i(vd) i(vout) i(vvdd)
alter @vout[acmag] = 0
alter @vvdd[acmag] = 1
ac lin 3 1.96g 2.92g
wrdata y_vdd.txt i(vrf) i(vs) i(vd) i(vout) i(vvdd)
alter @vvdd[acmag] = 0

* EACH BIT ALONE, AND ALL FIVE
alter @vd[acmag] = 1
alter @vb0[dc] = $high
ac lin 1 2.44g 2.44g
wrdata bit_0.txt i(vd)
alter @vb0[dc] = 0
alter @vb1[dc] = $high
ac lin 1 2.44g 2.44g
wrdata bit_1.txt i(vd)
alter @vb1[dc] = 0
alter @vb2[dc] = $high
ac lin 1 2.44g 2.44g
wrdata bit_2.txt i(vd)
alter @vb2[dc] = 0
alter @vb3[dc] = $high
ac lin 1 2.44g 2.44g
wrdata bit_3.txt i(vd)
alter @vb3[dc] = 0
alter @vb4[dc] = $high
ac lin 1 2.44g 2.44g
wrdata bit_4.txt i(vd)
alter @vb0[dc] = $high
alter @vb1[dc] = $high
alter @vb2[dc] = $high
alter @vb3[dc] = $high
ac lin 1 2.44g 2.44g
wrdata bit_all.txt i(vd)
alter @vb0[dc] = 0
alter @vb1[dc] = 0
alter @vb2[dc] = 0
alter @vb3[dc] = 0
alter @vb4[dc] = 0

* FOLLOWER GAIN FROM THE TANK, DETECTOR TRACKING
alter @vden[dc] = $high
alter @vsmp[dc] = $high
ac lin 1 2.44g 2.44g
wrdata gate.txt v(xdet_gf)
alter @vd[acmag] = 0

* TAIL CURRENT, SLOPE AND SWITCH
* vtail sits in the tail's drains, so its current is the tail's alone
op
let env_on = v(env)
let i_on = i(v.xcore.vtail)
let hold_closed = v(hold)
let vbd_on = v(vbd)
set tail_off = "$&vbd_on"
let lift = 0.9 * i_on
set lifted = "$&lift"
print env_on i_on hold_closed vbd_on > detector.txt
alter @ihold[dc] = 1u
op
let hold_pushed = v(hold)
let env_pushed = v(env)
print hold_pushed env_pushed >> detector.txt
alter @ihold[dc] = 0
alter @vshift[dc] = -0.01
op
let env_more = v(env)
let i_more = i(v.xcore.vtail)
print env_more i_more >> detector.txt
alter @vshift[dc] = 0

* CAPACITANCES WITH THE FOLLOWER AND TAIL OFF
alter @vshift[dc] = $tail_off
alter @vsmp[dc] = 0
alter @ienv[acmag] = 1
ac dec 1 1meg 1meg
wrdata env_low.txt v(env)
ac lin 1 3g 3g
wrdata env_high.txt v(env)
alter @ienv[acmag] = 0
alter @ihold[acmag] = 1
ac dec 1 1meg 1meg
wrdata hold_low.txt v(hold)
alter @ihold[acmag] = 0
alter @vshift[dc] = 0

* HOLD ERROR WITH NO TONE
* The second sample has 90 % of the tail's current pushed into fs, which lifts env by about
* 2.3 nUT, near where it sits with the tone at the top codes.
alter @vden[dc] = $high
tran 1n 110n
meas tran hold_end find v(hold) at=100n
meas tran env_end find v(env) at=100n
print hold_end env_end > pedestal.txt
alter @ifs[dc] = $lifted
tran 1n 110n
meas tran hold_lifted find v(hold) at=100n
meas tran env_lifted find v(env) at=100n
print hold_lifted env_lifted > pedestal_lifted.txt
.endc
.end
