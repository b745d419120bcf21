Unilateral transconductance amplifier between 50 ohm ports

* PORTS
vs1 s1 0 dc 0 ac 1
rs1 s1 p1 50
vs2 s2 0 dc 0 ac 0
rs2 s2 p2 50

* AMPLIFIER
rin p1 0 100
gm p2 0 p1 0 90m
rout p2 0 25

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
ac lin 5 1e9 3e9
wrdata forward.txt v(p1) v(p2)
alter @vs1[acmag]=0
alter @vs2[acmag]=1
ac lin 5 1e9 3e9
wrdata reverse.txt v(p1) v(p2)
.endc

.end
