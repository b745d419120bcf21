* Osarel envelope detector with switched hold
* Junction areas come from the kit's device card (as=0).

.subckt env_detector d env hold smp det_en vbd vdd vss

* CONTROL INPUTS
XMen_n en_n det_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMen_p en_n det_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMen2_n en en_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMen2_p en en_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMsm_n smp_n smp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMsm_p smp_n smp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMsm2_n smp_p smp_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMsm2_p smp_p smp_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* COUPLING AND FOLLOWER
XCc d gf cap_cmim w=3.6u l=3.6u
* 20 fF against about 3 fF at gf passes 85 % of the tank swing
XRg vdd gf vss rppd w=0.5u l=200u
* 100 kohm with 20 fF puts the high-pass corner near 80 MHz
XMf vdd gf env vss sg13_lv_nmos w=2u l=0.13u ng=1
* 3 uA/um, weak inversion, so the averaged current follows I0(A/nUT)

* TAIL
XMsw env en tail vss sg13_lv_nmos w=1u l=0.13u ng=1
XMt tail vbd vss vss sg13_lv_nmos w=1u l=2u ng=1
* long device mirrors vbd to about 6 uA and keeps its output resistance high
XCenv env vss cap_cmim w=36u l=36u
* 2 pF with 6 uA keeps the carrier ripple under 1 mV

* HOLD SWITCH
XMhn env smp_p hold vss sg13_lv_nmos w=1u l=0.13u ng=1
XMhp env smp_n hold vdd sg13_lv_pmos w=3u l=0.13u ng=1
* pMOS wider than nMOS so the opening edge leaves hold a few mV high, never low
XMdn hold smp_n hold vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* half-size dummy cancels the nMOS charge only
XChold hold vss cap_cmim w=36u l=36u
* equal to Cenv, so sampling moves env by at most half the step

* WIRE ESTIMATES
Cw_gf gf vss 2f
Cw_env env vss 10f
Cw_hold hold vss 10f
.ends
