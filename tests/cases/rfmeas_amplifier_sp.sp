Unilateral transconductance amplifier in an sp analysis

* PORTS
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
vp2 p2 0 dc 0 ac 0 portnum 2 z0 50

* AMPLIFIER
rin p1 0 100
gm p2 0 p1 0 90m
rout p2 0 25

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
sp lin 5 1e9 3e9
wrdata sp.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc

.end
