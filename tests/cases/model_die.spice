* A small core and mirror of kit devices with mismatch, for the test that the model's decks
* simulate one die: a follower, its tail, a hold switch and capacitor, and a diode mirror.
.subckt lna_core rf s d out vb vbd b0 b1 b2 b3 b4 smp det_en swap cmp_en q vdd vss
R1 rf s 1k
R2 d out 10k
X1 xdet_fs vbd vss vss sg13_lv_nmos w=1u l=2u pre_layout=0
X2 vdd xdet_gf xdet_fs vss sg13_lv_nmos w=4u l=0.13u pre_layout=0
X3 xdet_fs env vss rppd l=3.5u w=1u b=0
X4 env smp hold vss sg13_lv_nmos w=1u l=0.13u pre_layout=0
X5 hold vss cap_cmim l=10u w=10u
X6 d xdet_gf cap_cmim l=5u w=5u
X7 vss vss vss vss sg13_lv_nmos w=1u l=0.13u pre_layout=0
R3 vb xdet_gf 20k
C1 env vss 1e-13
.ends lna_core

.subckt bias_mirror iref vb vbd vdd vss
X1 iref iref vss vss sg13_lv_nmos w=2u l=1u pre_layout=0
X2 vdd vdd vdd vdd sg13_lv_pmos w=1u l=0.13u pre_layout=0
R1 iref vb 1
R2 iref vbd 1
.ends bias_mirror
