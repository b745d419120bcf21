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
row, the tracks of d, rf, out and the gate keep 2 um to their neighbours, and the parts on d sit at
the start of their rows. The extracted wiring at d fell to about 170 fF. The 0.22 pF Cfix of the
bank only centred the codes on the schematic and is removed, since the drawn wiring takes its place.
The tuning bench on the extracted core then puts the best code at 15 (tt), 7 (ss_hot) and 27
(ff_cold).
