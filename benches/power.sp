Osarel power bench: supply power with the detector off, from a transient

.include "$ROOT/blocks/osarel.sp"

* SUPPLY AND REFERENCE
Vsup vdd_s 0 {vdd}
Lfeed vdd_s vdd_f 0.5n
Rfeed vdd_f vdd 0.5
Vref_sup iref_top 0 {vdd}
Iref iref_top iref_s 100u
Rref iref_s 0 100k
Rref_s iref_s iref 1

* PORTS
Rsrc rfin 0 50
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

.control
tran 20p 400n 0 200p
meas tran i_vdd avg i(Vsup) from=200n to=400n
meas tran i_ref avg i(Vref_sup) from=200n to=400n
if i_vdd > 0
  echo "power: supply current has the wrong sign"
  quit 1
end
let p_mw = -1000 * @Vsup[dc] * (i_vdd + i_ref)
let i_vdd_ma = -1000 * i_vdd
print p_mw i_vdd_ma
.endc
.end
