Deck whose measurement finds no crossing

v1 a 0 dc 0 ac 1
r1 a b 50
r2 b 0 50

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
ac dec 5 1e8 1e10
wrdata out.txt v(b)
meas ac cross when vdb(b)=10
.endc

.end
