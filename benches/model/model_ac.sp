Osarel model: gain and tank swing at every bank code

* Runs in the bench's run folder, which holds model.inc (corner, coils, the compiled model and the
* fitted parameters) from benches/model/run.py.
.include "model.inc"

* SUPPLY
Vsup vdd_s 0 {vdd}
Lfeed vdd_s vdd_f 0.5n
Rfeed vdd_f vdd 0.5

* PORTS
Vin src 0 dc 0 ac 1
Rsrc src rfin 50
Cpad_in rfin 0 0.2p
Rload rfout 0 50
Cpad_out rfout 0 0.2p

* CONTROLS
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0

Xcoils rfin rf s 0 vdd d 0 coils
Nstage rf s d rfout vdd stage
Nbank d b0 b1 b2 b3 b4 vdd bank

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* every analysis starts a plot of its own, so the loop runs on variables
op
let high = v(vdd)
set supply = "$&high"
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let bit0 = $code % 2
  let bit1 = floor($code / 2) % 2
  let bit2 = floor($code / 4) % 2
  let bit3 = floor($code / 8) % 2
  let bit4 = floor($code / 16)
  alter @vb0[dc] = bit0 * $supply
  alter @vb1[dc] = bit1 * $supply
  alter @vb2[dc] = bit2 * $supply
  alter @vb3[dc] = bit3 * $supply
  alter @vb4[dc] = bit4 * $supply
  ac lin 91 1.6g 3.4g
  wrdata model_code_{$code}.txt v(rfout) v(d)
end
.endc
.end
