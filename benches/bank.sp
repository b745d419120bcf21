Osarel bank bench: capacitance and Q at 2.44 GHz for every code

* The block's own schematic, for design work: this bench carries no row.
.include "$ROOT/blocks/cap_bank.sp"

* SUPPLY
Vsup vdd 0 {vdd}

* TANK NODE
* d sits at vdd through Ld in the amplifier; a large inductor biases it there here.
Lbias vdd d 1m
Itest 0 d dc 0 ac 1

* CONTROLS
Vb0 b0_s 0 0
Rb0 b0_s b0 1k
Vb1 b1_s 0 0
Rb1 b1_s b1 1k
Vb2 b2_s 0 0
Rb2 b2_s b2 1k
Vb3 b3_s 0 0
Rb3 b3_s b3 1k
Vb4 b4_s 0 0
Rb4 b4_s b4 1k

Xbank d b0 b1 b2 b3 b4 vdd 0 cap_bank

.control
set num_threads=1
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
  set file = "bank_{$code}.txt"
  wrdata $file v(d)
  destroy all
end
.endc
.end
