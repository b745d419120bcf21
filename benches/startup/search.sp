Osarel start-up search from reset

* Runs in the bench's run folder, which holds startup.inc (corner, lna_core netlist and the
* osarel wrapper) and a copy of the compiled search logic. benches/startup/run.py writes both.
.include "startup.inc"

* SUPPLY AND REFERENCE
Vsup vdd_s 0 {vdd}
Lfeed vdd_s vdd_f 0.5n
Rfeed vdd_f vdd 0.5
Iref 0 iref_s 100u
Rref iref_s 0 100k
Rref_s iref_s iref 1

* TONE
.param tone_dbm = -20
.param tone_v = {2 * sqrt(2 * 50 * 1m * pwr(10, tone_dbm / 10))}
Vin src 0 dc 0 sin(0 {tone_v} 2.44g)
Rsrc src rfin 50
Cpad_in rfin 0 0.2p
Rload rfout 0 50
Cpad_out rfout 0 0.2p

Xdut rfin rfout iref b0 b1 b2 b3 b4 smp det_en swap cmp_en q vdd 0 osarel

* CLOCK AND RESET
Vclk clk_s 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
Rclk clk_s clk 1k
Vrst rst_s 0 pwl(0 0 45n 0 45.1n {vdd})
Rrst rst_s rst_n 1k
Cq q 0 2f
* probe only: done through 10 ns, so that the run stops once done and the code have settled
Rdone_late done done_late 10k
Cdone_late done_late 0 1p

* SEARCH LOGIC
Abridge_in [q rst_n clk] [q_d rst_d clk_d] bridge_in
.model bridge_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=100p fall_delay=100p)
Asearch [q_d rst_d clk_d] [done_d cmp_en_d swap_d smp_d det_en_d c4_d c3_d c2_d c1_d c0_d] search
* ngspice lowercases sim_args, so the logic is named by a lowercase path relative to the run
* folder. An absolute path with capitals is not found and the search never starts.
.model search d_cosim simulation="ivlng" sim_args=["peak_search_cosim.vvp"]
Abridge_out [done_d cmp_en_d swap_d smp_d det_en_d c4_d c3_d c2_d c1_d c0_d]
+ [done cmp_en_o swap_o smp_o det_en_o c4 c3 c2 c1 c0] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=100p t_fall=100p)
Rb0 c0 b0 1k
Rb1 c1 b1 1k
Rb2 c2 b2 1k
Rb3 c3 b3 1k
Rb4 c4 b4 1k
Rsmp smp_o smp 1k
Rdet_en det_en_o det_en 1k
Rswap swap_o swap 1k
Rcmp_en cmp_en_o cmp_en 1k

* NUMERICS
* The trapezoidal rule at a 25 ps step warps the carrier by about 1 %, which moved the kept codes
* at ff_cold. At 18 ps the search keeps the same codes as the sign-off header's Gear rule at
* reltol 1e-4 at every corner, with env minus hold within 1.6 mV of it (Search numerics,
* convergence run). xtrtol lifts the XSPICE devices' trtol of 1 back to 7.
.option reltol=1e-3 method=trap xtrtol=7

.control
set wr_vecnames
set wr_singlescale
save v(c0) v(c1) v(c2) v(c3) v(c4) v(done) v(done_late) v(cmp_en) v(smp) v(xdut.xcore.env) v(xdut.xcore.hold)
* 45 ns of reset, then at most 304 cycles of 20 ns: 2 while the reset synchroniser releases,
* 21 of tracking and release, 9 for each of 31 kept codes, and two to spare. A lost code takes
* 6 cycles, so the run stops when done_late rises.
stop when v(done_late) > 0.9
tran 10n 6.125u 0 18p
let last = length(time) - 1
let time_end = time[last]
let done_end = v(done)[last]
let c0_end = v(c0)[last]
let c1_end = v(c1)[last]
let c2_end = v(c2)[last]
let c3_end = v(c3)[last]
let c4_end = v(c4)[last]
print time_end done_end c0_end c1_end c2_end c3_end c4_end > search_end.txt
wrdata search_trace.txt v(cmp_en) v(smp) v(xdut.xcore.env) v(xdut.xcore.hold) v(c0) v(c1) v(c2) v(c3) v(c4)
.endc
.end
