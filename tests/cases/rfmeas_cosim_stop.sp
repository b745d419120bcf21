Search logic through d_cosim, stopped once done has settled

Vclk clk 0 pulse(0 1.2 10n 100p 100p 9.9n 20n)
Vrst rst_n 0 pwl(0 0 45n 0 45.1n 1.2)
Vq q 0 0

Abridge_in [q rst_n clk] [q_d rst_d clk_d] bridge_in
.model bridge_in adc_bridge(in_low=0.6 in_high=0.6 rise_delay=100p fall_delay=100p)
Asearch [q_d rst_d clk_d] [done_d cmp_en_d swap_d smp_d det_en_d c4_d c3_d c2_d c1_d c0_d] search
.model search d_cosim simulation="ivlng" sim_args=["peak_search_cosim.vvp"]
Abridge_out [done_d cmp_en_d swap_d smp_d det_en_d c4_d c3_d c2_d c1_d c0_d]
+ [done cmp_en smp swap det_en c4 c3 c2 c1 c0] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=100p t_fall=100p)
Rdone_late done done_late 10k
Cdone_late done_late 0 1p

.control
save v(done) v(done_late)
stop when v(done_late) > 0.9
tran 10n 6.125u
let last = length(time) - 1
let time_end = time[last]
let done_end = v(done)[last]
print time_end done_end > stop_end.txt
.endc
.end
