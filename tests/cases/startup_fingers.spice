.subckt fingers d g s vss
X1 d g s vss sg13_lv_nmos ad=1.33p pd=7.38u as=1.33p ps=7.38u w=7u l=0.13u pre_layout=0
X2 d g s vss sg13_lv_nmos ad=1.33p pd=7.38u as=1.33p ps=7.38u w=7u l=0.13u pre_layout=0
X3 s g d vss sg13_lv_nmos ad=1.33p pd=7.38u as=1.33p ps=7.38u w=7u l=0.13u pre_layout=0
X4 d g s vss sg13_lv_nmos ad=1.33p pd=7.38u as=1.33p ps=7.38u w=7u l=0.13u pre_layout=0
X5 d g s vss sg13_lv_nmos ad=2.38p pd=14.7u as=1.33p ps=7.38u w=7u l=0.13u pre_layout=0
X6 vss vss vss vss sg13_lv_nmos ad=1.33p pd=7.38u as=1.33p ps=7.38u w=7u l=0.13u pre_layout=0
X7 vss vss cap_cmim w=5u l=5u
X8 g vss cap_cmim w=5u l=5u
X9 g vss cap_cmim w=5u l=5u
X10 d g s vss sg13_lv_nmos ad=1.33p pd=7.38u as=1.33p ps=7.38u w=7u l=0.13u pre_layout=0
C1 d vss 1f
.ends fingers
