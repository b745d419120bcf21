# Gain peak 5 % low on the first extracted core

On the first drawn core the tuning bench (extracted, tt) put the gain peak of code 0 at 4.9 % below
2.44 GHz, and no code reached the band. The same bench on the schematic without the wire estimates
put code 0 at 9.4 % above. The extraction added about 330 fF at the tank node d.

## Cause

Three things added capacitance at d:
- The cascode pair shared a 44 um tall row with the input and output capacitors, so the 36 Metal2
  stubs of M2 ran about 40 um side by side to the channel, drain beside cascode node. That alone
  gave 440 fF between d and the cascode node x, which is a low-impedance node.
- Parts sat on the floor of their rows, so every pin of a short part rose the whole row height to
  its track.
- The d track lay next to 2 um supply tracks at 0.6 um, and the spines and tracks of d ran the full
  width of each row.

## Fix

M1 and M2 have a row of their own with d as the lowest track, parts now hang from the top of their
row, and the tracks of d, rf, out and the gate keep 2 um to their neighbours. The capacitors on d
then took their top plates straight up through TopVia2 to TopMetal2 bars over their rows, joined
by a TopMetal2 trunk, so d has no stubs, spine or channel tracks in the bank. The extracted wiring
at d fell to about 136 fF, of which 56 fF is to the cascode node x, mostly between the interleaved
Metal1 drain and source strips of M2.

The 0.22 pF Cfix of the bank only centred the codes on the schematic with its wire estimates. It
is now 6 x 6 um (55 fF). With the switch-node wiring of the bank also reduced (see the note on
uneven bank steps), the tuning bench on the extracted core puts the best code at 15 (tt), 6
(ss_hot) and 27 (ff_cold), four to six codes inside either end of the range at the two extremes.
