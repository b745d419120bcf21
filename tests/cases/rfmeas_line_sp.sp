Ideal 75 ohm line in an sp analysis

vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
vp2 p2 0 dc 0 ac 0 portnum 2 z0 50
tb p1 0 p2 0 z0=75 td=50p

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
sp lin 101 1e9 3e9
wrdata sp.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc

.end
