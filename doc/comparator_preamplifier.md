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
env's slope to 21.6 mV/dB at tt, 24.1 mV/dB at ff_cold and 19.1 mV/dB at ss_hot. The clean-clone
CI run of cfca92e, with this pair, ended 0.172, 0.041, 0.093 and 0.095 dB below the best code at
tt, ss_hot, ss_cold and ff_cold.

## Mismatch of the pair

That run read a sigma(offset) of 4.2 mV over 30 samples at tt, above the row's 4 mV. On the two
samples with the largest offsets (-8.5 and +9.2 mV) we drew the pair at four times the area and
the same W/L, and the offsets fell to -5.3 and +5.2 mV, while loads of twice the area changed
nothing. The pair's own share was therefore 6 to 8 mV in those samples, so the pair is now 16 um
by 1 um. Eight samples at tt then gave a sigma of 2.33 mV.

The same run could not read 10 of the 30 samples at ss_hot. The offset bench swapped 6 ns before
each compare, and at ss_hot the swap gates had not settled by then, so the decisions did not
follow the compared level. With the larger pair the nominal thresholds at ss_hot even moved to
+3.24 and +7.84 mV, and swap gates four times as wide moved them to -5.99 and -4.58 mV. The bench
now swaps about 20 ns before each compare, as the search does, and reads -0.22 and +1.28 mV at
ss_hot and +0.16 and -0.09 mV at tt, and four samples at ss_hot a sigma of 1.64 mV with every
threshold found. The wider swap gates were not kept, because they add junction capacitance to
the charge that every swap shares with hold. At ss_cold env and hold sit near 0.64 V with a
1.08 V supply, where the swap gates settle slowest, and the offset bench does not find the
thresholds there. Its row runs at tt and ss_hot only.

With the larger pair the start-up bench ended on these codes (extracted core, nominal devices,
`signoff sim signoff/osarel.toml startup --corner C`):

| Corner | Code (best) | Kept | Gain lost |
|---|---|---|---|
| tt | 10 (19) | 4 | 0.172 dB |
| ss_hot | 5 (9) | 1 | 0.065 dB |
| ss_cold | 7 (13) | 3 | 0.093 dB |
| ff_cold | 20 (31) | 9 | 0.210 dB |

The hold's own error, +0.8 to +2.2 mV after tracking, now makes most of the keep level. It is
largest at ff_cold, where the search stops furthest from the best code.

The clean-clone CI run of 12bef03, with the hold's kick capacitor at 2.05 um, ended on codes 10,
6, 7 and 23 at tt, ss_hot, ss_cold and ff_cold, 0.172, 0.041, 0.093 and 0.095 dB below the best
code, and read a sigma(offset) of 0.74 mV at tt and 1.32 mV at ss_hot over 30 samples each
(README, Results).
