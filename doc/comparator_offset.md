# Comparator offset above its budget

The offset bench reads the comparator's offset through the detector. The straight and swapped
thresholds of env - hold give the signed offset as half their difference, and over 30 fixed-seed
samples the sigma must stay within 4 mV. The bench now finds both thresholds by successive
approximation of the tone level, with five compares of each kind in 180 ns (see Successive
approximation bench below).

Every figure in the table and in the paragraph after it was measured with the earlier ramp form
of the bench. It released the hold after 100 ns of tracking, lowered the tone and then raised it
slowly, and let the comparator decide at a fixed period with the inputs swapped on every second
compare. Attempts 1 to 3 were entered while that period was 8 ns along a 400 ns ramp, and attempts
4 to 9 together with the change to 16 ns along an 800 ns ramp (918515f). Which of the two forms
made each of attempts 4 to 9 is not recorded.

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
keep level above zero, the lowest at 0.009 mV (ramp form with 16 ns compares, 30 samples each,
clean-clone CI run recorded in eba5b91). The later clean-clone CI run of 8830a30, with the same ramp form,
gave 2.97 mV at tt and 2.65 mV at ss_hot.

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
with nominal devices, ramp form of the offset bench). The systematic part keeps the keep level positive, at the
cost of a wider dead zone.

## Successive approximation bench

The ramp form took about 180 s of CPU time a sample, because the carrier holds the step at 25 ps
over its 922 ns. The bench now releases the hold after 20 ns, and the straight and the swapped
compares each move their own tone level by a step that starts at 8.6 % of the amplitude (about
12 mV of env at tt) and halves every second compare. After five compares of each kind the
highest miss and the lowest hit lie 0.7 to 2.1 mV apart, close to the ramp's 16 ns steps (1.1 to
2.3 mV in the same runs). The threshold is read midway, as before.

Both forms were run on the same fixed-seed samples (ramp form from 3a8250d in a copy of this
tree, successive approximation from ecf0856, `signoff sim signoff/osarel.toml offset --corner
tt,ss_hot --samples 3 -j 1`, and `--corner tt --samples 0` for the nominal run):

| Run | threshold_mv, ramp / approximation | threshold_swap_mv | offset_mv | Change of offset_mv |
|---|---|---|---|---|
| tt, nominal | -4.598 / -3.454 | 4.302 / 5.035 | -4.450 / -4.245 | +0.205 |
| tt, sample 1 | -6.852 / -5.907 | 5.386 / 5.100 | -6.119 / -5.504 | +0.615 |
| tt, sample 2 | -0.909 / -0.929 | -0.105 / 0.131 | -0.402 / -0.530 | -0.128 |
| tt, sample 3 | -0.729 / -0.414 | 0.080 / -0.523 | -0.405 / 0.055 | +0.459 |
| ss_hot, sample 1 | -4.152 / -4.011 | 2.947 / 3.624 | -3.550 / -3.818 | -0.268 |
| ss_hot, sample 2 | -0.769 / -0.786 | 0.146 / -0.638 | -0.458 / -0.074 | +0.384 |
| ss_hot, sample 3 | 2.414 / 1.094 | -2.874 / -2.417 | 2.644 / 1.756 | -0.888 |

In every run the interval between the highest miss and the lowest hit of one form overlaps that
of the other, for both thresholds, so the two forms agree within their resolution. The offsets
differ by 0.89 mV at most. A sample took 169 to 189 s of CPU time with the ramp and 38 to 41 s with
successive approximation. slope_mv_db now comes from the levels at the compares (0.91 to 1.09 of
the amplitude at tt) in place of the ramp from 0.88 to 1.2, and reads 16.2 mV/dB against
17.3 mV/dB at tt. No row judges it.

The 30 samples of the row have not been run with the new form yet, so the sigma above is still
that of the ramp form.

## Later

The gate resistors are gone. A resistor-loaded pair now sits between the swap network and the
latch, and the offset with nominal devices fell from about -4 mV to -0.9 mV at tt (see the note on
the keep level set by the comparator's wiring).
