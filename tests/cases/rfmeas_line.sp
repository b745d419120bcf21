Ideal 50 and 75 ohm lines between 50 ohm ports

* MATCHED LINE
va1 sa1 0 dc 0 ac 1
rsa1 sa1 a1 50
ta a1 0 a2 0 z0=50 td=50p
rsa2 a2 sa2 50
va2 sa2 0 dc 0 ac 0

* MISMATCHED LINE
vb1 sb1 0 dc 0 ac 1
rsb1 sb1 b1 50
tb b1 0 b2 0 z0=75 td=50p
rsb2 b2 sb2 50
vb2 sb2 0 dc 0 ac 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
ac lin 101 1e9 3e9
wrdata forward.txt v(a1) v(a2) v(b1) v(b2)
alter @va1[acmag]=0
alter @vb1[acmag]=0
alter @va2[acmag]=1
alter @vb2[acmag]=1
ac lin 101 1e9 3e9
wrdata reverse.txt v(a1) v(a2) v(b1) v(b2)
.endc

.end
