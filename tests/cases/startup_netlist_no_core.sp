* The cells of bench startup
* bias_mirror
.subckt bias_mirror iref vb vbd vdd vss
Rdiode iref vss 5k
Rvb iref vb 1k
Rvbd iref vbd 1k
.ends
