Osarel stage bench: bias, gain and supply impedance at code 16

.include "$ROOT/blocks/osarel.sp"

* SUPPLY AND REFERENCE
Vsup vdd_s 0 {vdd}
Lfeed vdd_s vdd_f 0.5n
Rfeed vdd_f vdd 0.5
Iref 0 iref_s 100u
Rref iref_s 0 100k
Rref_s iref_s iref 1
Isup 0 vdd dc 0 ac 0

* PORTS
Vin src 0 dc 0 ac 1
Rsrc src rfin 50
Cpad_in rfin 0 0.2p
Cpad_out rfout 0 0.2p
Rload rfout 0 50

* CONTROLS
Vb4 b4_s 0 {vdd}
Rb4 b4_s b4 1k
Vlow low_s 0 0
Rb0 low_s b0 1k
Rb1 low_s b1 1k
Rb2 low_s b2 1k
Rb3 low_s b3 1k
Rsmp low_s smp 1k
Rden low_s det_en 1k
Rswap low_s swap 1k
Rcmp low_s cmp_en 1k

Xdut rfin rfout iref b0 b1 b2 b3 b4 smp det_en swap cmp_en q vdd 0 osarel

.control
op
let i_supply_ma = -1000 * i(Vsup)
* inner nets of the extracted core are named by their hierarchical path with underscores
let v_cascode = v(xdut.xcore.xstage_x)
let v_gate = v(xdut.xcore.xstage_g)
print i_supply_ma v_cascode v_gate

ac lin 3 2.43e9 2.45e9 
let s21_db = db(2 * v(rfout)[1])
let s11_db = db(2 * v(rfin)[1] - 1)
print s21_db s11_db

alter Vin ac = 0
alter Isup ac = 1
ac lin 3 2.43e9 2.45e9
let z_supply_ohm = mag(v(vdd)[1])
print z_supply_ohm
.endc
.end
