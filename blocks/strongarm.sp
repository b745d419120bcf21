.subckt strongarm inp inn swap cmp_en det_en q vdd vss
* The kit's device card computes junction areas per finger, so no ad or as is given.
* q is high when inp is above inn with swap low, and when inn is above inp with swap high.

* CONTROL INPUTS
XRsw swap swd vss rppd w=0.5u l=40u
XCsw swd vss cap_cmim w=7u l=7u
* 20 kohm and 75 fF hold the swap edge back by about 1.5 ns. swap changes on the clock edge
* that ends a compare, and without the delay the latch's reset kick landed on the other input
* than its evaluation kick, which pumped hold up by 3.7 mV a code (ff_cold, hold search bench).
XIs1 swd sw_n vdd vss sa_inv wn=0.5u wp=1u
XIs2 sw_n sw_p vdd vss sa_inv wn=0.5u wp=1u
XIc1 cmp_en clk_n vdd vss sa_inv wn=0.5u wp=1u
XIc2 clk_n clk vdd vss sa_inv wn=1u wp=2u

* SWAP NETWORK
XTa inp ina sw_n sw_p vdd vss sa_tg
XTb inn inb sw_n sw_p vdd vss sa_tg
XTc inp inb sw_p sw_n vdd vss sa_tg
XTd inn ina sw_p sw_n vdd vss sa_tg

* PREAMPLIFIER
* A resistor-loaded pair behind the swap, biased while det_en is high. Its gain (4.7 at ss_cold)
* divides the latch's offset and the kicks that the wiring couples unequally onto its inputs,
* and the latch's kick lands on the pair's drains instead of env and hold.
XRb vdd pb vss rppd w=0.5u l=40u
XMb pb pb pe vss sg13_lv_nmos w=8u l=1u ng=2
XMbe pe det_en vss vss sg13_lv_nmos w=4u l=0.13u ng=1
* about 30 uA from (vdd - Vgs) / Rb, which tracks the loads, so the drains sit 0.2 to 0.3 V
* below vdd at every corner
XMpt pt pb vss vss sg13_lv_nmos w=8u l=1u ng=2
* wide, for the headroom under the pair at ss_cold, where env sits near 0.64 V
XMpa inb_g ina pt vss sg13_lv_nmos w=16u l=1u ng=8
XMpb ina_g inb pt vss sg13_lv_nmos w=16u l=1u ng=8
* Near weak inversion for gain, and 16 um2 each for the offset, which the pair sets. At 8 um by
* 0.5 um its share reached 6 to 8 mV in the worst of 30 samples at tt, and sigma(offset) 4.2 mV.
* Each is drawn as two halves in the order A B B A.
XRla vdd inb_g vss rppd w=0.5u l=40u
XRlb vdd ina_g vss rppd w=0.5u l=40u
XCpa ina_g vss cap_cmim w=6u l=6u
XCpb inb_g vss cap_cmim w=6u l=6u
* 55 fF on each drain takes up the latch's kick. Without them the offset bench read -2.8 mV at
* tt with nominal devices, with them -0.9 mV (extracted).

* LATCH
XMtail tl clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMin1 xa ina_g tl vss sg13_lv_nmos w=8u l=1u ng=4
XMin2 xb inb_g tl vss sg13_lv_nmos w=8u l=1u ng=4
* Each is drawn as two halves in the order A B B A, between two dummies tied wholly to vss
* that LVS drops as shorted devices.
XMn1 outa outb xa vss sg13_lv_nmos w=8u l=0.26u ng=2
XMn2 outb outa xb vss sg13_lv_nmos w=8u l=0.26u ng=2
XMp1 outa outb vdd vdd sg13_lv_pmos w=8u l=0.26u ng=2
XMp2 outb outa vdd vdd sg13_lv_pmos w=8u l=0.26u ng=2
* Sized before the preamplifier, when the latch faced env and hold directly: the cross-coupled
* pairs carried as much of the offset as the input pair, and sigma(offset) over 30 samples at tt
* fell from 4.8 mV with 4 um devices throughout to 2.9 mV with both pairs at 8 um (offset bench,
* schematic, with gate resistors).
XMr1 outa clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMr2 outb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMr3 xa clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMr4 xb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* SR LATCH
* outa and outb drive only the two equal inverters, so the latch state does not reach
* them. A NAND latch on outa and outb loads the armed side with its Miller capacitance and
* held the last decision with about 7 mV of hysteresis.
XIa outa sa vdd vss sa_inv wn=1u wp=0.5u
XIb outb sb vdd vss sa_inv wn=1u wp=0.5u
* threshold near 0.45 V, below the 0.65 V that both outputs reach before they part
XRs sb qbi qi vdd vss sa_nor
XRr sa qi qbi vdd vss sa_nor
* outa falls first when ina is higher: sa rises, qbi falls, qi rises
XIq1 qi qn vdd vss sa_inv wn=0.5u wp=1u
XIq2 qn q vdd vss sa_inv wn=1u wp=2u
XIqd qbi qdn vdd vss sa_inv wn=0.5u wp=1u
* dummy load keeps the two latch nodes equal
.ends

.subckt sa_inv in out vdd vss wn=0.5u wp=1u
XMn out in vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
.ends

.subckt sa_tg a b on on_n vdd vss
XMn a on b vss sg13_lv_nmos w=1u l=0.13u ng=1
XMp a on_n b vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends

.subckt sa_nor a b y vdd vss
XMn1 y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMn2 y b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMp1 mid a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMp2 y b mid vdd sg13_lv_pmos w=2u l=0.13u ng=1
* series pMOS four times the nMOS width, for a threshold near mid-rail
.ends
