Osarel comparator bench: offset with and without swap, decision time and output hold

* The block's own schematic, for design work: this bench carries no row.
.include "$ROOT/blocks/strongarm.sp"

.param cm={vdd-0.43}

* SUPPLY
Vsup vdd 0 {vdd}

* INPUTS
* inp is driven like env (about 8 kohm from the follower, 3 pF) and inn like hold
* (3 pF with no drive of its own). The ramp moves 0.05 mV a compare.
Vinp inp_s 0 dc {cm-20m} pwl(0 {cm-20m} 4u {cm+20m} 4.1u {cm+20m} 8.1u {cm-20m})
Rinp inp_s inp 8k
XCinp inp 0 cap_cmim w=44u l=44u
Vinn inn_s 0 dc {cm}
Rinn inn_s inn 1meg
XCinn inn 0 cap_cmim w=44u l=44u

* CONTROLS
Vden det_en 0 {vdd}
Vcmp cmp_s 0 dc 0 pulse(0 {vdd} 2.5n 100p 100p 2.4n 5n)
Rcmp cmp_s cmp_en 1k
Vswap swap_s 0 dc 0 pwl(0 0 4050.5n 0 4050.6n {vdd})
Rswap swap_s swap 1k

Xcmp inp inn swap cmp_en det_en q vdd 0 strongarm
Cload q 0 5f

.control
set num_threads=1

* OFFSET RAMPS
* The ramp crosses at 4 us; q first rises on the compare after inp passes inn. The offset is
* inp - inn at the last compare edge before that rise, without and with swap.
tran 10p 8.1u 0 50p
let vh = v(vdd)[0]
set vhigh = "$&vh"
let vhalf = vh / 2
set vhalf = "$&vhalf"
let cm_v = v(inn)[0]
set cm = "$&cm_v"
let diff = v(inp) - v(inn)
meas tran t_flip when v(q)=$vhalf rise=1
meas tran t_flip_swap when v(q)=$vhalf rise=1 td=4.06u
let t_edge = 2.5e-9 + 5e-9 * floor((t_flip - 2.5e-9) / 5e-9)
let t_edge_swap = 2.5e-9 + 5e-9 * floor((t_flip_swap - 2.5e-9) / 5e-9)
meas tran dv find diff at=$&t_edge
meas tran dv_swap find diff at=$&t_edge_swap
set dv = "$&dv"
set dv_swap = "$&dv_swap"

* DECISION AND HOLD
* Compares at 10, 210, 410 and 610 ns. inp is low at the first, high at the second, low
* at the third (swap high makes that a win) and low at the fourth. Between the second and
* fourth compares the inputs reverse and swap toggles, and q must stay high until the third
* compare and low after the fourth.
let inp_low = cm_v - 0.02
let inp_high = cm_v + 0.02
set inp_low = "$&inp_low"
set inp_high = "$&inp_high"
alter @vcmp[pulse] = [ 0 $vhigh 10n 100p 100p 20n 200n ]
alter @vinp[pwl] = [ 0 $inp_low 150n $inp_low 150.1n $inp_high 250n $inp_high 250.1n $inp_low 650n $inp_low ]
alter @vswap[pwl] = [ 0 0 300n 0 300.1n $vhigh 500n $vhigh 500.1n 0 ]
tran 10p 700n 0 50p
meas tran t_clk_rise when v(cmp_en)=$vhalf rise=2
meas tran t_q_rise when v(q)=$vhalf rise=1 td=200n
meas tran t_clk_fall when v(cmp_en)=$vhalf rise=4
meas tran t_q_fall when v(q)=$vhalf fall=1 td=600n
meas tran q_hold_min min v(q) from=235n to=605n

* FIGURES
* A measurement that fails leaves its figure unprinted, which the sign-off reads as a failure.
let offset_mv = 1000 * $dv
let offset_swap_mv = 1000 * $dv_swap
let offset_sum_mv = offset_mv + offset_swap_mv
let decision_rise_ps = 1e12 * (t_q_rise - t_clk_rise)
let decision_fall_ps = 1e12 * (t_q_fall - t_clk_fall)
let q_hold_min_v = q_hold_min
print offset_mv offset_swap_mv offset_sum_mv
print decision_rise_ps decision_fall_ps q_hold_min_v
.endc
.end
