Osarel gain at 2.44 GHz against bank code

.include "$ROOT/blocks/osarel.sp"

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
Rload rfout 0 50
Cpad_out rfout 0 0.2p

Xdut rfin rfout iref b0 b1 b2 b3 b4 smp det_en swap cmp_en q vdd 0 osarel

* CONTROLS
Vb0 b0_s 0 0
Vb1 b1_s 0 0
Vb2 b2_s 0 0
Vb3 b3_s 0 0
Vb4 b4_s 0 0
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

.control
set wr_vecnames
set wr_singlescale
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    let vhigh = @Vsup[dc]
    let level = vhigh * (floor($code / 1) - 2 * floor($code / 2))
    alter Vb0 dc = level
    let level = vhigh * (floor($code / 2) - 2 * floor($code / 4))
    alter Vb1 dc = level
    let level = vhigh * (floor($code / 4) - 2 * floor($code / 8))
    alter Vb2 dc = level
    let level = vhigh * (floor($code / 8) - 2 * floor($code / 16))
    alter Vb3 dc = level
    let level = vhigh * floor($code / 16)
    alter Vb4 dc = level
    ac lin 3 2.43e9 2.45e9
    set file = "code_{$code}.txt"
    wrdata $file v(rfin) v(rfout)
    destroy all
end
.endc
.end
