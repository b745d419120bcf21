.subckt bank_unit d n gate vss
XCu d n cap_cmim w=3.6u l=3.6u
* 20 fF unit, 16 fF of tuning step after the open switch's junction
XMsw n gate vss vss sg13_lv_nmos w=4u l=0.13u ng=2
* 4 um keeps the unit's Q near 20 on, 4 um more adds open-state capacitance
.ends

.subckt cap_bank d b0 b1 b2 b3 b4 vdd vss
* The kit's device card computes junction areas per finger, so no ad or as is given.
* Code 0 leaves every switch open and gives the highest tank frequency.
* The layout places the 31 units in one array with a ring of dummy units whose plates, gates
* and drains are all tied to vss. LVS drops them as shorted devices, so they are not listed here.

* FIXED PART
XCfix d vss cap_cmim w=8.5u l=8.5u
* 0.11 pF with the extracted wiring at d centres the best codes of the drawn core between ss_hot
* and ff_cold (8 and 25, tuning bench)

* BIT 0
XIa0 b0 bn0 vdd vss bank_inv wn=0.5u wp=1u
XIb0 bn0 g0 vdd vss bank_inv wn=1u wp=2u
XRpu0 n0 bn0 vss rppd w=0.5u l=40u
* 20 kohm from the inverted bit holds an open switch node at vdd, reverse-biasing
* its junction, and draws no current while the switch is closed
XU0_0 d n0 g0 vss bank_unit

* BIT 1
XIa1 b1 bn1 vdd vss bank_inv wn=0.5u wp=1u
XIb1 bn1 g1 vdd vss bank_inv wn=1u wp=2u
XRpu1 n1 bn1 vss rppd w=0.5u l=40u
XU1_0 d n1 g1 vss bank_unit
XU1_1 d n1 g1 vss bank_unit

* BIT 2
XIa2 b2 bn2 vdd vss bank_inv wn=0.5u wp=1u
XIb2 bn2 g2 vdd vss bank_inv wn=1u wp=2u
XRpu2 n2 bn2 vss rppd w=0.5u l=40u
XU2_0 d n2 g2 vss bank_unit
XU2_1 d n2 g2 vss bank_unit
XU2_2 d n2 g2 vss bank_unit
XU2_3 d n2 g2 vss bank_unit

* BIT 3
XIa3 b3 bn3 vdd vss bank_inv wn=0.5u wp=1u
XIb3 bn3 g3 vdd vss bank_inv wn=2u wp=4u
XRpu3 n3 bn3 vss rppd w=0.5u l=40u
XU3_0 d n3 g3 vss bank_unit
XU3_1 d n3 g3 vss bank_unit
XU3_2 d n3 g3 vss bank_unit
XU3_3 d n3 g3 vss bank_unit
XU3_4 d n3 g3 vss bank_unit
XU3_5 d n3 g3 vss bank_unit
XU3_6 d n3 g3 vss bank_unit
XU3_7 d n3 g3 vss bank_unit

* BIT 4
XIa4 b4 bn4 vdd vss bank_inv wn=0.5u wp=1u
XIb4 bn4 g4 vdd vss bank_inv wn=2u wp=4u
XRpu4 n4 bn4 vss rppd w=0.5u l=40u
XU4_0 d n4 g4 vss bank_unit
XU4_1 d n4 g4 vss bank_unit
XU4_2 d n4 g4 vss bank_unit
XU4_3 d n4 g4 vss bank_unit
XU4_4 d n4 g4 vss bank_unit
XU4_5 d n4 g4 vss bank_unit
XU4_6 d n4 g4 vss bank_unit
XU4_7 d n4 g4 vss bank_unit
XU4_8 d n4 g4 vss bank_unit
XU4_9 d n4 g4 vss bank_unit
XU4_10 d n4 g4 vss bank_unit
XU4_11 d n4 g4 vss bank_unit
XU4_12 d n4 g4 vss bank_unit
XU4_13 d n4 g4 vss bank_unit
XU4_14 d n4 g4 vss bank_unit
XU4_15 d n4 g4 vss bank_unit
.ends

.subckt bank_inv in out vdd vss wn=0.5u wp=1u
XMn out in vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
.ends
