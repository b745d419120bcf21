.subckt env_detector d env hold smp det_en vbd vdd vss
* The kit's device card computes junction areas per finger, so no ad or as is given.

* ENABLE BUFFER
XMen_n en_n det_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMen_p en_n det_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* SAMPLE BUFFER
* The pMOS gate (smp_n) is the last stage, so the pMOS switch opens after the nMOS.
* Its charge then lands on hold with nothing left to return it to env, which keeps the
* hold error positive.
XMsm_n smp_b smp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMsm_p smp_b smp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMsm2_n smp_p smp_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMsm2_p smp_p smp_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMsm3_n smp_n smp_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMsm3_p smp_n smp_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* COUPLING AND FOLLOWER
XCc d gf cap_cmim w=3.6u l=3.6u
* 20 fF against about 7 fF at gf passes 75 % of the tank swing (tt, 2.44 GHz)
XRg vdd gf vss rppd w=0.5u l=40u
* about 20 kohm, short so that its own capacitance stays off gf, corner near 300 MHz
XMhd fd en_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* The header cuts the follower while the detector is off, and the tail then pulls env to
* vss. Tracking then starts from below, where the follower charges fast and a hold that has
* not settled reads low. From above, the tail alone pulled env down at 0.7 mV/ns at ss_hot,
* and the hold was still 14 mV high after 20 cycles.
XMf fd gf env vss sg13_lv_nmos w=2u l=0.13u ng=1
* gm/ID 16.5 at 7.7 uA, VGS 0.54 V (nmos tt, L 0.13, VDS 0.54), near weak inversion so env follows the peaks

* TAIL
XMt env vbd vss vss sg13_lv_nmos w=1u l=2u ng=1
* gm/ID 6.4 at 7.7 uA (nmos tt, L 2, VDS 0.56), long for output resistance
XCenv env vss cap_cmim w=44u l=44u
* 3 pF holds the carrier ripple near 0.7 mV with 7.7 uA

* HOLD SWITCH
XMhn env smp_p hold vss sg13_lv_nmos w=1u l=0.13u ng=1
XMhp env smp_n hold vdd sg13_lv_pmos w=3u l=0.13u ng=1
XMdn hold smp_n hold vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* half-size dummy takes back the nMOS charge
XChold hold vss cap_cmim w=44u l=44u
* equal to Cenv, the least that the pedestal and kickback allow
.ends
