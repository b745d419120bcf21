Lg, Ls and Ld impedance from the generated coil models, each coil driven alone

* One copy of the coil network for each coil: 1 A into its a end, every b end and sub grounded
* and the other a ends open, as tools/coilgen.py solves it for its own report.
Ilg 0 lg_a dc 0 ac 1
Xlg lg_a 0 lg_ls 0 lg_ld 0 0 coils
Ils 0 ls_a dc 0 ac 1
Xls ls_lg 0 ls_a 0 ls_ld 0 0 coils
Ild 0 ld_a dc 0 ac 1
Xld ld_lg 0 ld_ls 0 ld_a 0 0 coils

.control
set wr_vecnames
set wr_singlescale
ac lin 591 0.1e9 6e9
wrdata coil_q.txt v(lg_a) v(ls_a) v(ld_a)
.endc
.end
