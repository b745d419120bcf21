* A cut-down extracted core for the model's netlist tests: two tail fingers drawn both ways,
* a comparator of two devices, a detector device on env and wiring capacitors of each kind.
.subckt lna_core rf s d out vb vbd b0 b1 b2 b3 b4 smp det_en swap cmp_en q vdd vss
X1 xdet_fs vbd vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=2u pre_layout=0
X2 vss vbd xdet_fs vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=2u pre_layout=0
X3 vdd xdet_gf xdet_fs vss sg13_lv_nmos w=4u l=0.13u pre_layout=0
X4 xdet_fs env vss rppd l=3.5u w=1u b=0
X5 env xcmp_sw_n xcmp_ina vss sg13_lv_nmos w=1u l=0.13u pre_layout=0
X6 xcmp_outa xcmp_ina q vss sg13_lv_nmos w=1u l=0.13u pre_layout=0
X7 hold vss cap_cmim l=31u w=31u
Cw0 xcmp_ina env 1e-16
Cw1 xcmp_ina xdet_fs 2e-16
Cw2 xcmp_outa vss 3e-16
Cw3 env hold 4e-16
.ends lna_core
