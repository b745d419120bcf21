Deck that calls a subcircuit nobody defines

v1 a 0 dc 0 ac 1
x1 a b nosuch
r1 b 0 50

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
ac dec 5 1e8 1e10
wrdata out.txt v(b)
.endc

.end
