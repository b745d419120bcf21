.subckt lna_stage rf s d out vb vdd vss
* The kit's device card computes junction areas per finger, so no ad or as is given.

* INPUT
XCin rf g cap_cmim w=40u l=40u
* 2.4 pF DC block, -27 ohm at 2.44 GHz, absorbed in the gate resonance
XRbias vb g vss rppd w=0.5u l=40u
* 20 kohm, well above the 50 ohm source so it adds little noise
XCex g s cap_cmim w=6u l=6u
* 55 fF on top of Cgs and the gate wiring. Less Cex raises wT and the gain, and Lg of 9.56 nH with
* Ls of 0.55 nH then match the input through the pad and the ESD diodes: S21 16.4 dB, NF 1.80 dB
* and S11 -12.9 dB at tt with the chosen code (startup bench), where 10.5 um gave 15.2 dB.

* CASCODE
XM1 x g s vss sg13_lv_nmos w=245u l=0.13u ng=35
* 3.5 mA at 14.3 uA/um, gm/ID 12 (tt, L 0.13, VDS 0.6), gm 42 mS; 35x the mirror diode
XM2 d vdd x vss sg13_lv_nmos w=245u l=0.13u ng=35
* same density as M1 so the cascode node sits near vdd - 0.52 V

* OUTPUT TAP
XCout d out cap_cmim w=24u l=24u
* 0.87 pF into 50 ohm and the pad loads the tank in place of a resistor across it. The drain
* swing stays at 6.5 times the source voltage (0.41 V peak at -20 dBm, tt, best code, an AC run of
* the extracted core made from the tuning deck with v(d) written, not a committed bench), as with
* 1 kohm across the tank and a 22 um tap, so the cascode keeps its headroom and the gain that the
* resistor took goes to the output.

* SUPPLY DECOUPLING
XCdec1 vdd vss cap_cmim w=65u l=65u
XCdec2 vdd vss cap_cmim w=65u l=65u
XCdec3 vdd vss cap_cmim w=65u l=65u
XCdec4 vdd vss cap_cmim w=65u l=65u
XCdec5 vdd vss cap_cmim w=65u l=65u
XCdec6 vdd vss cap_cmim w=65u l=65u
XCdec7 vdd vss cap_cmim w=65u l=65u
XCdec8 vdd vss cap_cmim w=65u l=65u
XCdec9 vdd vss cap_cmim w=65u l=65u
XCdec10 vdd vss cap_cmim w=65u l=65u
XCdec11 vdd vss cap_cmim w=65u l=65u
XCdec12 vdd vss cap_cmim w=65u l=65u
XCdec13 vdd vss cap_cmim w=65u l=65u
XCdec14 vdd vss cap_cmim w=65u l=65u
XCdec15 vdd vss cap_cmim w=65u l=65u
XCdec16 vdd vss cap_cmim w=65u l=65u
* The kit allows at most 5625 um2 in one MIM, so each 25 pF is drawn as four 65 um plates.
* 100 pF beside the supply end of Ld returns the tank current on chip, not through the feed
XRdamp vdd damp vss rppd w=60u l=0.5u
XCdamp1 damp vss cap_cmim w=65u l=65u
XCdamp2 damp vss cap_cmim w=65u l=65u
XCdamp3 damp vss cap_cmim w=65u l=65u
XCdamp4 damp vss cap_cmim w=65u l=65u
XCdamp5 damp vss cap_cmim w=65u l=65u
XCdamp6 damp vss cap_cmim w=65u l=65u
XCdamp7 damp vss cap_cmim w=65u l=65u
XCdamp8 damp vss cap_cmim w=65u l=65u
XCdamp9 damp vss cap_cmim w=65u l=65u
XCdamp10 damp vss cap_cmim w=65u l=65u
XCdamp11 damp vss cap_cmim w=65u l=65u
XCdamp12 damp vss cap_cmim w=65u l=65u
XCdamp13 damp vss cap_cmim w=65u l=65u
XCdamp14 damp vss cap_cmim w=65u l=65u
XCdamp15 damp vss cap_cmim w=65u l=65u
XCdamp16 damp vss cap_cmim w=65u l=65u
* 2.2 ohm and 100 pF damp the feed resonance (0.5 nH with 200 pF, near 500 MHz)
.ends
