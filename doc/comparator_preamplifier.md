# Keep level set by the comparator's wiring

A code is kept only when both compares, the second with the inputs swapped, say that env is above
hold. env must then lead hold by the comparator's offset, so the offset sets how far below the
best code the search may stop. In the clean-clone CI run of 5934825 the search kept no code at
ss_hot and ended 0.22 to 0.88 dB below the best code at the four corners, while the best single
fixed code would have lost at most 0.31 dB.

## Cause

The offset bench (extracted core, nominal devices) read these thresholds of env - hold:

| Corner | Straight | Swapped | Offset | Keep level | env slope |
|---|---|---|---|---|---|
| tt | -3.45 mV | +5.04 mV | -4.25 mV | 5.04 mV | 16.2 mV/dB |
| ss_hot | -1.56 mV | +2.15 mV | -1.86 mV | 2.15 mV | 14.2 mV/dB |
| ss_cold | +5.65 mV | +7.59 mV | -0.97 mV | 7.59 mV | 15.1 mV/dB |
| ff_cold | -5.47 mV | +6.29 mV | -5.88 mV | 6.29 mV | 17.4 mV/dB |

The offset of 2 to 6 mV with nominal devices comes from the wiring. Each evaluation kicks the
latch's gates by tens of millivolts through the tail and clock, and the extracted wiring couples
these kicks unequally onto the two sides (0.35 fF from the clock to ina against 0.08 fF to inb,
3.2 fF from the tail to one gate against 3.8 fF to the other). We checked this on the tt netlist
by setting every comparator capacitor equal to its mirror image: the offset fell from -4.25 to
-2.05 mV, and the rest came from the same kicks through the swap switches. The kicks also reached
env and hold themselves (13 mV on env and 26 mV on hold at tt, 20 to 40 mV at ff_cold) and
returned unequally, which moved both thresholds together by up to 6.6 mV at ss_cold.

## Fix

A resistor-loaded nMOS pair now sits between the swap network and the latch. Its gain (4.7 at
ss_cold) divides whatever the latch and its wiring add, and the latch kicks the pair's drains
instead of env and hold. Three further steps brought the offset down:

| Step (tt netlist, offset bench) | Offset at tt | Keep level at tt | Offset at ff_cold | Offset at ss_hot |
|---|---|---|---|---|
| pair of 4 um by 1 um, tracks in name order | +3.68 mV | 3.55 mV | +4.17 mV | +5.88 mV |
| the same, every comparator capacitor set to its mirror image | -0.04 mV | 0.14 mV | not run | not run |
| tracks in mirror order, both tracks of a pair over the span of both | -2.83 mV | 3.49 mV | -1.96 mV | -4.11 mV |
| pair of 8 um by 0.5 um near weak inversion, 55 fF on each drain | -0.92 mV | 0.26 mV | -0.81 mV | -1.90 mV |

With the last step the keep level is 0.26 mV at tt, 0.23 mV at ff_cold and 1.43 mV at ss_hot.
The coupling capacitor of the detector grew from 75 to 150 fF in the same change, which raised
env's slope to 21.6 mV/dB at tt, 24.1 mV/dB at ff_cold and 19.1 mV/dB at ss_hot. The start-up
bench then ended on these codes (extracted core, nominal devices, `signoff sim
signoff/osarel.toml startup --corner C`, before the kick capacitor of the hold grew from 1.95 to
2 um):

| Corner | Code (best) | Kept | Gain lost |
|---|---|---|---|
| tt | 10 (19) | 4 | 0.172 dB |
| ss_hot | 5 (9) | 1 | 0.065 dB |
| ss_cold | 7 (13) | 3 | 0.093 dB |
| ff_cold | 22 (31) | 9 | 0.132 dB |

The hold's own error, +0.8 to +2.2 mV after tracking, now makes most of what is left. Six
mismatch samples at tt gave an offset sigma of 2.47 mV, against 1.98 mV for 30 samples of the
comparator without the pair.

## Swap gates at ss_cold

At ss_cold env and hold sit near 0.64 V with a 1.08 V supply, where neither device of a swap gate
conducts well. After a swap the comparator's inputs settle with a time constant of about 30 ns,
while the offset bench swaps 6 ns before a compare, so that bench cannot find the thresholds at
ss_cold and runs its row at tt and ss_hot only. Swap gates of 2 um (nMOS) and 8 um (pMOS) cut the
offset at tt to -0.36 mV but left the ss_cold thresholds unresolved, and they add junction
capacitance to the charge that every swap shares with hold, so the gates stayed at 1 um and
2 um. The start-up search, which swaps 20 ns before a compare, ends 0.093 dB below the best code
at ss_cold.
