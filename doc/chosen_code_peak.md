# Chosen code's gain peak off centre

With the input matched through the RF pin's ESD diodes, the best code's gain peak lies within
0.29 % of 2.44 GHz at every corner, and the tilt that the unmatched input gave S21 is gone. The
search still stops a few codes below the best one, and the chosen code's peak then lies above the
band centre by more than the 1 % that the cal_peak row allows.

| Corner | Chosen code (best) | Gain lost | Chosen code's peak distance |
|---|---|---|---|
| tt | 11 (15) | 0.080 dB | +1.33 % |
| ss_hot | 0 (7) | 0.211 dB | +3.05 % |
| ss_cold | 7 (11) | 0.047 dB | +1.05 % |
| ff_cold | 21 (27) | 0.082 dB | +1.21 % |

These come from the clean-clone CI run of d6b7c77 (README, Results). A run of the same benches
one step before, with the hold's kick capacitor at 2.05 um in place of 2.1 um, read +1.62 % at tt
and +2.17 % at ff_cold, so the figure moves by a code or two with small changes of the keep level.

## Cause

The gain curve over the codes is flat at its top. S21 at the best code has a loaded Q of about
3.5 (tuning bench at tt, 3 dB width 0.70 GHz), so a code whose peak lies 1.6 % off centre loses
only 0.1 dB. env rises by about 21 mV per dB of tank swing, so near the top a code raises env by
0.5 mV or less, which is below the keep level. The keep level is the comparator's threshold plus
the hold's error, held at +0.5 mV or more, and the hold also creeps toward a leading env by about
11 % of the lead a code (Hold creeping toward env through the swap network). At ss_hot the lead
never built up and no code was kept.

For a 0.1 dB keep level to land within 1 % of the peak, the curve would need a loaded Q near 8.
With the output matched to 50 ohm the tap sets the tank's loading, and a lighter tap would raise
the drain swing above what the cascode can take at 1.08 V.

## Attempts

| Attempt | Result |
|---|---|
| input matched, resistor across the tank traded for the output tap at the same drain swing | +1.05 to +3.05 % (table above) |

A search that climbs from both ends and takes the code midway between the two codes it stops on
would cancel the keep level's offset without biasing the search toward a code. It changes the
sequence, the logic bench, the stop time and the detector decks together, and doubles the search
time. It has not been built.
