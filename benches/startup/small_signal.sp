Osarel S-parameters and noise at the code that the search chose

* Runs in the bench's run folder, which holds startup.inc and code.inc (.param code, written
* after the search). benches/startup/run.py writes both.
.include "startup.inc"
.include "code.inc"

* SUPPLY AND REFERENCE
Vsup vdd_s 0 {vdd}
Lfeed vdd_s vdd_f 0.5n
Rfeed vdd_f vdd 0.5
Iref 0 iref_s 100u
Rref iref_s 0 100k
Rref_s iref_s iref 1

* PORTS
Vin src 0 dc 0 ac 1
Rsrc src rfin 50
Cpad_in rfin 0 0.2p
Vout load 0 dc 0 ac 0
Rload load rfout 50
Cpad_out rfout 0 0.2p

Xdut rfin rfout iref b0 b1 b2 b3 b4 smp det_en swap cmp_en q vdd 0 osarel

* CONTROLS
Vb0 b0_s 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
Vb1 b1_s 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vb2 b2_s 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vb3 b3_s 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
Vb4 b4_s 0 {vdd * floor(code / 16)}
Rb0 b0_s b0 1k
Rb1 b1_s b1 1k
Rb2 b2_s b2 1k
Rb3 b3_s b3 1k
Rb4 b4_s b4 1k
Vlow low_s 0 0
Rsmp low_s smp 1k
Rdet_en low_s det_en 1k
Rswap low_s swap 1k
Rcmp_en low_s cmp_en 1k

* KLU breaks .noise
.option sparse

.control
set wr_vecnames
set wr_singlescale
ac lin 81 2.40e9 2.48e9
wrdata band_fwd.txt v(rfin) v(rfout)
* The chosen code's gain peak can lie outside the band, so it is read from a wider sweep
ac lin 201 2.0e9 3.0e9
wrdata peak_fwd.txt v(rfout)
alter Vin ac = 0
alter Vout ac = 1
ac lin 81 2.40e9 2.48e9
wrdata band_rev.txt v(rfin) v(rfout)
alter Vin ac = 1
alter Vout ac = 0
noise v(rfout) Vin lin 3 2.43e9 2.45e9 1
setplot previous
wrdata noise.txt onoise_spectrum onoise_rsrc onoise_rload
.endc
.end
