# Comparator offset above its budget

The offset bench reads the comparator's offset through the detector. After 100 ns of tracking the
hold is released, the tone is lowered and then raised slowly, and the comparator decides every
8 ns with the inputs swapped on every second compare. The straight and swapped thresholds of
env - hold give the signed offset as half their difference. Over 30 fixed-seed samples the plan's
budget is a sigma of 4 mV.

| Attempt | Input pair, cross-coupled pairs | sigma of offset, tt (schematic) | ss_hot (schematic) |
|---|---|---|---|
| 1 | 2 um2 (4 um by 0.5 um), 2 um by 0.13 um | 6.0 mV | 4.8 mV |
| 2 | 8 um2 (8 um by 1 um), nMOS 4 um by 0.26 um | on six seeds the largest offsets fell from 14.7 and 12.2 mV to 7.0 and 5.7 mV | not run |
| 3 | 4 um2 (4 um by 1 um), 4 um by 0.26 um, swap delayed | 4.5 mV | see the pending list |

Attempt 2 was run on six seeds only, because its kickback pumped the hold (see the note on the
hold pumped by the swap edges). The offset row stays on the pending list with its figure.

## Cause

The input pair of 2 um2 alone gives about 5 mV of pair mismatch with the kit's matching figures,
and the short cross-coupled devices added more. A pair large enough for 3 mV needs about 8 um2,
whose kickback onto the 1.45 pF hold is the limit. A preamplifier ahead of the latch, or a hold
capacitor that is not also the comparator's input, would separate the two.
