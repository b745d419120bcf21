.subckt osarel rfin rfout iref b0 b1 b2 b3 b4 smp det_en swap cmp_en q vdd vss
Xcore rf s d rfout vb vbd b0 b1 b2 b3 b4 smp det_en swap cmp_en q vdd vss lna_core
Xmirror iref vb vbd vdd vss bias_mirror
Xcoils rfin rf s vss vdd d vss coils
* coils is written by tools/coilgen.py into build/coils/coils.sp
.ends
