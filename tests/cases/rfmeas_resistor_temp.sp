Noise temperature of a resistor with an instance temp=

* Each resistor drives a matched noiseless load, where its noise gives onoise^2 = k T R
vs1 s1 0 dc 0 ac 1
rhot s1 p1 50 temp=16.85
rload1 p1 0 50 noisy=0
rdelta s1 p2 50 dtemp=10
rload2 p2 0 50 noisy=0

.option sparse

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
noise v(p1) vs1 lin 2 1e8 2e8 1
setplot previous
wrdata instance_temp.txt onoise_rhot
noise v(p2) vs1 lin 2 1e8 2e8 1
setplot previous
wrdata delta_temp.txt onoise_rdelta
.endc

.end
