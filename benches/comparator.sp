Osarel comparator bench: offset with and without swap, decision time and output hold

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
Vcmp cmp_s 0 dc 0 pulse(0 {vdd} 2.5n 100p 100p 2.4n 5n)
Rcmp cmp_s cmp_en 1k
Vswap swap_s 0 dc 0 pwl(0 0 4050.5n 0 4050.6n {vdd})
Rswap swap_s swap 1k

Xcmp inp inn swap cmp_en q vdd 0 strongarm
Cload q 0 5f

.control
set num_threads=1

* OFFSET RAMPS
tran 10p 8.1u 0 50p
set vhigh = "$&v(vdd)[0]"
let vhalf = v(vdd)[0] / 2
set vhalf = "$&vhalf"
let diff = v(inp) - v(inn)
let t_flip = 1e99
let t_flip_swap = 1e99
meas tran t_flip when v(q)=$vhalf rise=1
meas tran t_flip_swap when v(q)=$vhalf rise=1 td=4.06u
let lost = (t_flip > 1e98) + (t_flip_swap > 1e98)
if lost = 0
  let t_edge = 2.5e-9 + 5e-9 * floor((t_flip - 2.5e-9) / 5e-9) - 0.2e-9
  let t_edge_swap = 2.5e-9 + 5e-9 * floor((t_flip_swap - 2.5e-9) / 5e-9) - 0.2e-9
  let dv = 1e99
  let dv_swap = 1e99
  meas tran dv find diff at=$&t_edge
  meas tran dv_swap find diff at=$&t_edge_swap
  let lost = (dv > 1e98) + (dv_swap > 1e98)
  set dv = "$&dv"
  set dv_swap = "$&dv_swap"
end
set lost = "$&lost"
set cm = "$&v(inn)[0]"

* DECISION AND HOLD
* Compares at 10, 210, 410 and 610 ns. Between 230 and 410 ns the inputs reverse and
* swap toggles, and q must stay high.
let inp_low = $cm - 0.02
let inp_high = $cm + 0.02
alter @vcmp[pulse] = [ 0 $vhigh 10n 100p 100p 20n 200n ]
alter @vinp[pwl] = [ 0 $&inp_low 40n $&inp_low 40.1n $&inp_high 250n $&inp_high 250.1n $&inp_low 330n $&inp_low 330.1n $&inp_high 450n $&inp_high 450.1n $&inp_low ]
alter @vswap[pwl] = [ 0 0 260n 0 260.1n $vhigh 340n $vhigh 340.1n 0 ]
tran 10p 650n 0 50p
let t_clk_rise = 1e99
let t_q_rise = 1e99
let t_clk_fall = 1e99
let t_q_fall = 1e99
let q_hold_min = 1e99
meas tran t_clk_rise when v(cmp_en)=$vhalf rise=2
meas tran t_q_rise when v(q)=$vhalf rise=1 td=200n
meas tran t_clk_fall when v(cmp_en)=$vhalf rise=4
meas tran t_q_fall when v(q)=$vhalf fall=1 td=600n
meas tran q_hold_min min v(q) from=235n to=605n
let lost = $lost + (t_clk_rise > 1e98) + (t_q_rise > 1e98) + (t_clk_fall > 1e98) + (t_q_fall > 1e98) + (q_hold_min > 1e98)

* FIGURES
if lost > 0
  echo "ERROR: $&lost comparator measurements failed"
else
  let offset_mv = 1000 * $dv
  let offset_swap_mv = 1000 * $dv_swap
  let offset_sum_mv = offset_mv + offset_swap_mv
  let decision_rise_ps = 1e12 * (t_q_rise - t_clk_rise)
  let decision_fall_ps = 1e12 * (t_q_fall - t_clk_fall)
  let q_hold_min_v = q_hold_min
  print offset_mv offset_swap_mv offset_sum_mv
  print decision_rise_ps decision_fall_ps q_hold_min_v
end
.endc
.end
