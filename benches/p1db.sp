Osarel input compression bench at 2.44 GHz

.include "$ROOT/blocks/osarel.sp"

* SUPPLY AND REFERENCE
Vsup vdd_s 0 {vdd}
Lfeed vdd_s vdd_f 0.5n
Rfeed vdd_f vdd 0.5
Iref 0 iref_s 100u
Rref iref_s 0 100k
Rref_s iref_s iref 1

* TONE
* Available power steps by 2 dB every 40 ns, from -40 dBm, behind the 50 ohm source
Bin src 0 v = 2 * sqrt(0.1 * 10^((-40 + 2 * floor(time / 40n)) / 10)) * sin(2 * pi * 2.44e9 * time)

* PORTS
Rsrc src rfin 50
Cpad_in rfin 0 0.2p
Cpad_out rfout 0 0.2p
Rload rfout 0 50

* CONTROLS
Vhigh high_s 0 {vdd}
Vlow low_s 0 0
Rb0 high_s b0 1k
Rb1 high_s b1 1k
Rb2 high_s b2 1k
Rb3 high_s b3 1k
Rb4 low_s b4 1k
Rsmp low_s smp 1k
Rden low_s det_en 1k
Rswap low_s swap 1k
Rcmp low_s cmp_en 1k

Xdut rfin rfout iref b0 b1 b2 b3 b4 smp det_en swap cmp_en q vdd 0 osarel

* The start-up search's rule and step. At typical ip1db moved 0.10 dB from the header's Gear rule
* at an 8 ps step, at half the CPU time (Numerics of the plain decks, Compression deck).
.option reltol=1e-3 method=trap

.control
set wr_vecnames
set wr_singlescale
tran 8p 680n 0 18p
linearize v(rfout)
wrdata p1db.txt v(rfout)
.endc
.end
