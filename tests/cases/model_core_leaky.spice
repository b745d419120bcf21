* A comparator device that reaches a detector net, which the cut must refuse.
.subckt lna_core rf s d out vb vbd b0 b1 b2 b3 b4 smp det_en swap cmp_en q vdd vss
X1 xdet_fs vbd vss vss sg13_lv_nmos w=1u l=2u pre_layout=0
X2 xdet_gf xcmp_clk env vss sg13_lv_nmos w=1u l=0.13u pre_layout=0
X3 hold vss cap_cmim l=31u w=31u
.ends lna_core
