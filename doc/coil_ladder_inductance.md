# Coil models read high at low frequency

The coil tool gave every coil more inductance than its own summed partial inductance. At 1 MHz,
where the oxide and substrate branches play no part, the gate coil read about 0.5 nH (5.7 %) above
its partial inductance, and square spirals of 2 to 7 turns sat 7 to 14 % above theirs. At 2.44 GHz
Lg was 0.23 nH and Ld 0.06 nH high from this cause alone.

## Cause

Each section is a coupled inductor in series with the skin ladder Ra || (Rb + Ls). The ladder has
an inductance of its own at low frequency, Ls (Ra / (Ra + Rb))^2, which falls towards zero as the
current moves to Ra. The main inductor carried the whole Greenhouse self term, and that term already
holds the internal inductance of the bar, so the internal part was counted twice.

## Fix

The tool now takes the ladder's low-frequency inductance off the main inductors, so the ladder only
lowers L as the current crowds. At first all of it came off each section's self term. How it is now
split between the self terms and the rest of the coil's block is described under tight spirals
below. The port inductance at 1 MHz equals the summed partial inductance within 0.02 % for the
three coils (coil tool on the shipped geometry, nodal solution and ngspice).

| Coil | L at 2.44 GHz, tt, before | after | Q at tt, before | after | Q at ss_hot, after |
|---|---|---|---|---|---|
| Lg | 9.99 nH | 9.39 nH | 10.1 | 10.0 | 8.5 |
| Ls | 0.39 nH | 0.36 nH | 11.4 | 10.4 | 8.4 |
| Ld | 2.95 nH | 2.81 nH | 15.6 | 15.2 | 12.6 |

Lower Lg and Ld move the input resonance and the tank up. Cex went from 0.15 to 0.17 pF
(10.5 um square) and Cfix from 0.22 to 0.28 pF (13.5 um square). The tuning bench (schematic) then
puts the best code at 17 at tt, 10 at ss_hot, 11 at ss_cold and 27 at ff_cold, and the startup
bench meets every row at the four corners.

## Tight spirals

With the whole ladder inductance taken off the self terms, the tool refused tightly wound spirals of
narrow lines with "inductance matrix without the skin ladders is not positive definite". Seven
turns at 2 um spacing failed at 4, 6 and 8 um line width.

### Cause

The resistance an RL ladder adds at a frequency is at most omega / 2 times its own low-frequency
inductance, and the two-frequency fit sits close to that limit. To match the skin resistance at
2.44 GHz the ladder needs 0.18 nH per mm of 8 um TopMetal2, 0.105 nH/mm at 14 um and 0.046 nH/mm
at 32 um. The self term holds only the bar's internal inductance, the field energy inside the bar
at uniform current, which is 0.038, 0.028 and 0.015 nH/mm for these 3 um thick lines. On the outer
turn of the seven-turn 8 um test spiral the ladder holds 0.169 nH against 0.035 nH.

Taking the whole ladder inductance off the self terms also takes it off the modes in which
neighbouring turns carry opposite currents. These modes have little inductance on a tight spiral,
and the reduced matrix went negative. A trial build of the earlier tool with its check lifted gave
smallest eigenvalues of -165 pH at 4 um, -61 pH at 6 um and -2.5 pH at 8 um on the test spirals.
Such a network has natural frequencies in the right half-plane, although Re(Z) at every port stays
positive from 1 MHz to 10 GHz.

### Fix

The ladder inductance of each section is now split in two:

- the section's internal inductance comes off its own self term
- the rest is the coil's own field, which crowding pushes out of the metal of every turn, and comes
  off the coil's block as the rank-one term e e^T / sum(e), with e the remainders of its sections

The block's sum drops by exactly the ladders' low-frequency inductance as before, so the port
inductance at 1 MHz still equals the summed partial inductance. The ladders are fitted as before
and still match the skin resistance at DC, 2.44 GHz and 4.88 GHz. A single-turn coil is not changed.

The tight-spiral cases of the coil tool's tests (seven turns at 2 um spacing on all three coils,
4 to 14 um wide) now generate. The smallest eigenvalue of the inductance matrix runs from 24 pH at
4 um to 86 pH at 14 um, and the largest coupling factor is 0.72. The port inductance at 1 MHz is
within 0.05 % of the partial inductance, and no natural frequency lies in the right half-plane.
The seven-turn 8 um test spiral that was refused before has a smallest eigenvalue of 91 pH.

We also tried capping the ladder's low-frequency inductance at the internal inductance (trial build,
nodal solution, shipped geometry). By the limit above, such a ladder gives only a quarter to a
third of the skin effect's rise in resistance at 2.44 GHz on the shipped lines. Q at tt rose to
13.1 (Lg), 16.6 (Ls) and 21.0 (Ld), and L at 2.44 GHz by 2.3 to 4.3 %. We did not keep it, because
it drops most of the skin loss.

The shipped coils hardly move, because at the port every section of a coil carries the same
current (coil tool on the shipped geometry, nodal solution at tt and ss_hot). The port inductance
at 1 MHz is unchanged and still within 0.02 % of the partial inductance in the nodal solution and
in ngspice.

| Coil | L at 2.44 GHz, tt, before | after | Q at tt, before | after | Q at ss_hot, before | after |
|---|---|---|---|---|---|---|
| Lg | 9.3936 nH | 9.3936 nH | 9.972 | 9.970 | 8.525 | 8.523 |
| Ls | 0.3599 nH | 0.3599 nH | 10.374 | 10.374 | 8.377 | 8.377 |
| Ld | 2.8050 nH | 2.8050 nH | 15.192 | 15.192 | 12.588 | 12.587 |

L moves by less than 0.001 % and Q by less than 0.03 %. The tuning and startup benches were not
rerun for this change.
