6 dB resistive pi attenuator between 50 ohm ports

* PORTS
vs1 s1 0 dc 0 ac 1
rs1 s1 p1 50
vs2 s2 0 dc 0 ac 0
rs2 s2 p2 50 noisy=0

* ATTENUATOR
ra p1 0 150.47602375372455
rb p1 p2 37.35187703354018
rc p2 0 150.47602375372455

* The whole deck runs at 290 K, so the noise figure equals the 6 dB loss. An instance
* temp= is avoided because ngspice 45 gives a resistor 27 K too much noise temperature with it.
.temp 16.85

* Pin the sparse solver because .noise is not supported with KLU
.option sparse

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* Forward and reverse AC runs
ac dec 5 1e8 1e10
wrdata forward.txt v(p1) v(p2)
alter @vs1[acmag]=0
alter @vs2[acmag]=1
ac dec 5 1e8 1e10
wrdata reverse.txt v(p1) v(p2)

* Noise with port 1 driving. The spectra are in the plot before the integrated one,
* whose name depends on the plots made earlier.
alter @vs1[acmag]=1
alter @vs2[acmag]=0
noise v(p2) vs1 dec 5 1e8 1e10 1
setplot previous
wrdata noise.txt onoise_spectrum onoise_rs1 inoise_spectrum
.endc

.end
