.subckt osarel rfin rfout iref b0 b1 b2 b3 b4 smp det_en swap cmp_en q vdd vss
Xcore rf s d rfout vb vbd b0 b1 b2 b3 b4 smp det_en swap cmp_en q vdd vss lna_core
Xmirror iref vb vbd vdd vss bias_mirror
Xcoils rfin rf s vss vdd d vss coils
* coils is written by tools/coilgen.py into build/coils/coils.sp

* RF PIN PROTECTION
Xesdp vdd rfin vss diodevdd_2kv
Xesdn vdd rfin vss diodevss_2kv
* The kit's 2 kV pair, which relies on the chip's supply clamp. rfin sits at 0 V, so they add
* 22 fF to vdd and 33 fF to vss at 1.2 V by their model cards.
.ends
