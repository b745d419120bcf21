Matched 3 dB and 10 dB resistive pi attenuators with noisy 50 ohm loads

* 3 DB PAD
vsa sa 0 dc 0 ac 1
rsa sa a1 50
ra1 a1 0 292.402179640268
ra2 a1 a2 17.61479400596541
ra3 a2 0 292.402179640268
rla a2 0 50

* 10 DB PAD
vsb sb 0 dc 0 ac 1
rsb sb b1 50
rb1 b1 0 96.24752955742645
rb2 b1 b2 71.15124735378855
rb3 b2 0 96.24752955742645
rlb b2 0 50

.option sparse

* Source, pad and load all sit at the deck's temperature. The spectra are in the plot before
* the integrated one.
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
foreach celsius -20 27 85
  option temp=$celsius
  noise v(a2) vsa dec 2 1e8 1e10 1
  setplot previous
  wrdata pad3_{$celsius}.txt onoise_spectrum onoise_rsa onoise_rla
  noise v(b2) vsb dec 2 1e8 1e10 1
  setplot previous
  wrdata pad10_{$celsius}.txt onoise_spectrum onoise_rsb onoise_rlb
end
.endc

.end
