Osarel model: start-up search from reset at envelope level

* Runs in the bench's run folder, which holds model.inc (corner, the compiled model, the fitted
* parameters with the tank swing of every code), comparator.inc (the comparator's devices and
* wiring cut from the extracted core) and a copy of the compiled search logic. The stage, bank
* and detector are the model, the comparator is transistors, so its offset is the sample's own.
.include "model.inc"
.include "comparator.inc"

* SUPPLY
Vsup vdd 0 {vdd}

* CLOCK AND RESET
* The clock is made in the logic's own domain, where its edges force no analog time points. A
* phase of 357.3 degrees puts its rising edges at 10.15 ns and every 20 ns after, where the pulse
* source it replaces crossed vdd/2, plus the 100 ps of that source's bridge.
Vclk_rate clk_rate 0 1
Aclock clk_rate clk_d clock
.model clock d_osc(cntl_array=[0 2] freq_array=[50meg 50meg] duty_cycle=0.5 init_phase=357.3)
Vrst rst_s 0 pwl(0 0 45n 0 45.1n {vdd})
Rrst rst_s rst_n 1k
Cq q 0 2f
* probe only: done through 10 ns, so that the run stops once done and the code have settled
Rdone_late done done_late 10k
Cdone_late done_late 0 1p

* SEARCH LOGIC
Abridge_in [q rst_n] [q_d rst_d] bridge_in
.model bridge_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=100p fall_delay=100p)
Asearch [q_d rst_d clk_d] [done_d cmp_en_d swap_d smp_d det_en_d c4_d c3_d c2_d c1_d c0_d] search
* ngspice lowercases sim_args, so the logic is named by a lowercase path relative to the run
* folder.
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
Cb0 b0 0 5f
Cb1 b1 0 5f
Cb2 b2 0 5f
Cb3 b3 0 5f
Cb4 b4 0 5f
Csmp smp 0 5f
Cdet_en det_en 0 5f

Ndet b0 b1 b2 b3 b4 det_en smp env hold vdd detector
Xcmp env hold swap cmp_en det_en q vdd 0 comparator

* The clock edges and the comparator's decisions set the time step. The run keeps the sign-off
* header's Gear rule and reltol of 1e-4, since a code is kept or lost on a fraction of a millivolt
* between env and hold. At reltol 1e-3 the trapezoidal rule, damped or not, stopped on a time step
* too small in 2 and in 7 of the 200 Monte Carlo samples at ss_hot (Model search against the
* transistor search at ff_cold, Integration method). At reltol 1e-4 it was 28 % faster but moved
* the code of 3 of the 200 samples of the CI run of c15e21d, and KLU saved nothing (One die per
* Monte Carlo sample, and its CPU time).

.control
set num_threads=1
* The XSPICE devices force trtol to 1. At the default of 7 the search keeps and chooses the same
* codes with about a third fewer time points. At 14 six of the 200 Monte Carlo samples moved
* (One die per Monte Carlo sample, and its CPU time).
set xtrtol=7
set wr_vecnames
set wr_singlescale
save v(cmp_en) v(smp) v(c0) v(c1) v(c2) v(c3) v(c4) v(done) v(done_late) v(env) v(hold) v(q)
* 45 ns of reset, at most 304 cycles of 20 ns (two of them in the reset synchroniser), and the
* run stops when done_late rises. Between the logic's edges the step may grow to 2 ns, which
* moves env minus hold at a compare by less than 0.05 mV (One die per Monte Carlo sample, and
* its CPU time, section The search's clock and step limit).
stop when v(done_late) > 0.9
tran 1n 6.125u 0 2n
let last = length(time) - 1
let time_end = time[last]
let done_end = v(done)[last]
let c0_end = v(c0)[last]
let c1_end = v(c1)[last]
let c2_end = v(c2)[last]
let c3_end = v(c3)[last]
let c4_end = v(c4)[last]
print time_end done_end c0_end c1_end c2_end c3_end c4_end > search_end.txt
linearize
wrdata model_trace.txt v(cmp_en) v(smp) v(env) v(hold) v(q) v(c0) v(c1) v(c2) v(c3) v(c4)
.endc
.end
