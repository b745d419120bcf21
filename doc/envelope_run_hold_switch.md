# Envelope run held back by the hold switch at ss_cold

The model bench at ss_cold stopped in the clean-clone CI run of cfca92e with "env rises by 248.66
and 133.23 mV with the tone". The envelope run reads env in three windows at the end of each
code and takes the level that they approach. At the low code the windows read 599.6, 602.2 and
604.7 mV, two steps of about 2.5 mV, so the extrapolation found no settling exponential and
placed env 160 mV too high.

## Cause

The run kept smp high, so hold tracked env through the hold switch from the start of the tone.
At ss_cold env and hold sit near 0.6 V with a 1.08 V supply, where the switch conducts weakly,
and hold charged at about 3 mV/ns. A rerun of that deck showed hold 11 mV below env at 20 ns,
with env held back by the charge it gave to hold (fs at 612 mV, env at 605 mV). env then rose
almost linearly instead of settling. The earlier comparator had passed the same corner at the
edge of this behaviour.

## Fix

The envelope run keeps smp low, as at the search's compares, where hold is off env. env then
settles on Cenv alone, and env's level does not depend on the load, since hold draws no DC
current. At ss_cold the windows read 614.7, 616.0 and 616.5 mV, steps of 1.24 and 0.54 mV, and
the fit ran. The model then chose code 9 at 14.989 dB, against 14.864 dB at code 7 in the
start-up bench of the same circuit, +0.125 dB (`signoff sim` of the model and startup benches at
ss_cold on the circuit of e90e769).
