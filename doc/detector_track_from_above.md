# Search kept no code at ss_hot

The startup bench at ss_hot (schematic, first version of the detector) chose code 0, while the
best code was 11. It lost 0.65 dB, inside the function row, but only because code 0 happens to lie
close to the peak at that corner.

## Cause

With det_en low, the tail switch was open and the follower pulled env up to about 0.95 V. After
reset the tail had to pull env and hold down by 0.28 V. At 1.08 V and 85 C the tail gives about
4 uA into 6 pF, so env fell at 0.7 mV/ns and was still falling when the 20 tracking cycles ended.
The hold was left 14 mV above the settled env of code 0, above every later code, and no code was
kept. This is the start-up case of the design review's finding R3, at a corner where the
tracking time is too short.

## Fix

The tail now stays on, and a pMOS header in the follower's drain, driven from det_en, cuts the
follower while the detector is off. The tail then holds env at vss, and tracking starts from
below, where the follower charges env quickly and only the last few mV settle slowly. A hold that
has not fully settled then reads low, which costs nothing because the next code is kept and
resampled. A start-up run over the first 885 ns at ss_hot showed the hold 0.4 mV below env at the
end of tracking, and codes 1, 2 and 3 kept in turn.
