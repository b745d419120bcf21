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
| 4 | 8 um2, 8 um by 0.26 um, no gate resistors | 5.0 mV, keep level -6.4 to +11.5 mV | not run |
| 5 | 4 um2, 4 um by 0.26 um, 20 kohm into each gate | 4.8 mV | not run |
| 6 | 8 um2, 4 um by 0.26 um, 20 kohm | 4.0 mV | not run |
| 7 | 4 um2, 8 um by 0.26 um, 20 kohm | 3.6 mV | not run |
| 8 | 8 um2, 8 um by 0.26 um, 20 kohm | 2.9 mV | not run |
| 9 | 8 um2, 8 um by 0.26 um, 5 kohm | 3.0 mV, keep level -2.0 to +7.1 mV | not run |

On the extracted core, attempt 9 gives a sigma of 3.18 mV at tt and 3.03 mV at ss_hot, with every
keep level above zero, the lowest at 0.009 mV (offset bench with its 16 ns compares, 30 samples
each, clean-clone CI run).

Attempt 2 was run on six seeds only, because its kickback pumped the hold (see the note on the
hold pumped by the swap edges). Attempts 4 to 9 were run after the search logic moved the swap
into a cycle of its own, which took that pumping away (see the note on the swap timing).

## Cause

Three parts add up. The input pair and the cross-coupled pairs each carry about 3 to 4 mV at
4 um. The third part is dynamic. The evaluation kicks both gates down by about 40 mV, and the
gates settle back through the minimum swap switches within the first 200 ps, while the latch
decides. The switches' own mismatch then sets thresholds that belong to the switch pair in use,
so the swap does not reverse them, and in some samples both thresholds lay below zero (keep level
down to -6.4 mV in attempt 4). Such a sample keeps worse codes and can walk down a slope.

## Fix

About 5 kohm of rppd sits between each swap output and its gate, so that the latch decides on
the charge held at the gates, and both pairs are 8 um wide. Larger resistors gave no better
spread, and the deeper gate kick turned the wiring's asymmetry into offset on the extracted core
(with 20 kohm the two gates were kicked 18 mV apart and the threshold left the offset bench's
ramp, while 5 kohm reads -4.1 mV at tt and -6.4 mV at ss_hot
with nominal devices, offset bench). The systematic part keeps the keep level positive, at the
cost of a wider dead zone.
