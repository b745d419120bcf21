.subckt bias_mirror iref vb vbd vdd vss
* The kit's device card computes junction areas per finger, so no ad or as is given.

* DIODE
XMd iref iref vss vss sg13_lv_nmos w=7u l=0.13u ng=1
* 100 uA at 14.3 uA/um, one finger of M1, so the stage runs at 35x iref

* STAGE BIAS FILTER
XRf iref vb vss rppd w=0.5u l=20u
XCf vb vss cap_cmim w=40u l=40u
* 10 kohm and 2.4 pF, corner near 6.6 MHz, keeps diode noise out of the gate

* DETECTOR BIAS FILTER
XRfd iref vbd vss rppd w=0.5u l=20u
XCfd vbd vss cap_cmim w=20u l=20u

* WIRE ESTIMATES
Cw_iref iref vss 20f
Cw_vb vb vss 50f
Cw_vbd vbd vss 20f
.ends
