.subckt bias_mirror iref vb vbd vdd vss
* The kit's device card computes junction areas per finger, so no ad or as is given.

* DIODE
XMd iref iref vss vss sg13_lv_nmos w=7u l=0.13u ng=1
* 100 uA at 14.3 uA/um, one finger of M1, so the stage runs at 35x iref

* STAGE BIAS FILTER
XRf iref vb vss rppd w=0.5u l=20u
XCf vb vss cap_cmim w=40u l=40u
* 10 kohm and 2.4 pF, corner near 6.6 MHz, keeps diode noise out of the gate

* DETECTOR TAIL MIRROR
* The tail (1 um by 2 um) gets a diode of its own length, fed by a copy of iref, so its
* current tracks iref at every corner. Gated from the short stage diode, it fell from 7.7 uA
* at tt to about 4 uA at ss_hot.
XMc pd iref vss vss sg13_lv_nmos w=7u l=0.13u ng=1
* the diode's own size; it runs at 89 to 115 uA over the corners, since its VDS is not the diode's, where a narrow 1/13 copy moved 20 %
XMp1 pd pd vdd vdd sg13_lv_pmos w=56u l=0.5u ng=14
XMp2 td pd vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
* 14 to 1 in equal 4 um fingers sets 7.7 uA at tt, with the copy at a higher VDS than the diode
XMdt td td vss vss sg13_lv_nmos w=1u l=2u ng=1
* the tail's own size, so the tail runs at the copy current

* DETECTOR BIAS FILTER
XRfd td vbd vss rppd w=0.5u l=20u
XCfd vbd vss cap_cmim w=20u l=20u

.ends
