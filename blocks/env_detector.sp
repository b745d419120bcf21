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
XCc d gf cap_cmim w=10u l=10u
* 150 fF against about 50 fF at gf passes about 75 % of the tank swing. env then moves 21.6 mV
* per dB of tone at tt, where 75 fF gave 16.2 mV (offset bench, extracted).
XRg vdd gf vss rppd w=0.5u l=40u
* about 20 kohm, short so that its own capacitance stays off gf, corner near 300 MHz
XMhd fd en_n vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
* The header cuts the follower while the detector is off, and the tail then pulls env to
* vss. Tracking then starts from below, where the follower charges fast. From above, the
* tail alone pulled env down at 0.7 mV/ns at ss_hot, and the hold was still 14 mV high
* after 20 cycles.
XMf fd gf fs vss sg13_lv_nmos w=36u l=0.13u ng=9
* 3.2 uA/um at 115 uA, so the carrier peaks stay near weak inversion and the recharge
* time constant stays near C n UT / I

* TAIL AND RIPPLE FILTER
XMt fs vbd vss vss sg13_lv_nmos w=15u l=2u ng=15
* 15 copies of the mirror's 1 um by 2 um diode, 115 uA
XC1 fs vss cap_cmim w=38u l=38u
XRf fs env vss rppd w=1u l=3.5u
XCenv env vss cap_cmim w=31u l=31u
* The tail is 15 times the 1 mV ripple budget's current, so env and hold recharge
* within one SAMPLE cycle. 2.2 pF at fs leaves 15 to 19 mV of ripple, and about 0.9 kohm
* into 1.45 pF takes it below 1 mV at env.

* HOLD SWITCH
XMhn env smp_p hold vss sg13_lv_nmos w=4u l=0.13u ng=1
XMhp env smp_n hold vdd sg13_lv_pmos w=24u l=0.13u ng=4
* the pMOS carries the switch at env of 0.6 to 0.95 V, 24 um to settle Cenv and Chold in one cycle
XMdn hold smp_n hold vss sg13_lv_nmos w=2u l=0.13u ng=1
* half-size dummy takes back the nMOS charge
XMdp hold smp_p hold vdd sg13_lv_pmos w=24u l=0.13u ng=4
* Full-size dummy: it takes back more than the pMOS leaves, equally at every corner, where
* half size left +2.4 mV at ff_cold and -0.1 mV at ss_cold.
XCk smp_n hold cap_cmim w=2.1u l=2.1u
* Kick from the last edge of smp_n onto hold, sized on the extracted core. The switches leave
* hold 1 mV low at ss_cold and 0.4 mV high at ff_cold, and the kick lifts ss_cold, the lowest
* corner, above the 0.5 mV floor with its mismatch spread, while ff_cold stays under 3 mV.
XChold hold vss cap_cmim w=31u l=31u
* equal to Cenv, the least that the pedestal and kickback allow
.ends
