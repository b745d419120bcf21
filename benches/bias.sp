Osarel bias bench: mirror levels, ratio into the stage and reference filtering

* The block's own schematic, for design work: this bench carries no row.
.include "$ROOT/blocks/lna_stage.sp"

* SUPPLY AND REFERENCE
Vsup vdd 0 {vdd}
Iref 0 iref_s dc 100u ac 1
Rref iref_s 0 100k
Rref_s iref_s iref 1

Xbias iref vb vbd vdd 0 bias_mirror

* LOADS
* The stage and a copy of the detector's tail are the mirror's loads, the coils replaced
* by their DC paths.
Vstage vdd vdd_stage 0
Rd vdd_stage d 1
Rsrc rf 0 50
Rout out 0 50
Xstage rf 0 d out vb vdd_stage 0 lna_stage
XMtail tail vbd 0 0 sg13_lv_nmos w=1u l=2u ng=1
Vtail tail 0 0.6

.control
set num_threads=1
op
let i_stage_ma = 1000 * i(Vstage)
let ratio = i(Vstage) / 100u
let i_tail_ua = -1e6 * i(Vtail)
let v_diode = v(iref)
let v_gate = v(vb)
print i_stage_ma ratio i_tail_ua v_diode v_gate
ac dec 10 1e5 1e9
meas ac vb_at_100meg find vm(vb) at=100e6
meas ac iref_at_100meg find vm(iref) at=100e6
let filter_db = 20 * log10(vb_at_100meg / iref_at_100meg)
print filter_db
.endc
.end
