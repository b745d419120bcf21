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

The tool now subtracts the ladder's low-frequency inductance from each section's main inductor and
writes the couplings from the reduced self terms, so the mutual inductances are unchanged. The ladder
then only lowers L as the current crowds. The port inductance at 1 MHz now equals the summed partial
inductance within 0.02 % for the three coils (coil tool on the shipped geometry, nodal solution and
ngspice).

| Coil | L at 2.44 GHz, tt, before | after | Q at tt, before | after | Q at ss_hot, after |
|---|---|---|---|---|---|
| Lg | 9.99 nH | 9.39 nH | 10.1 | 10.0 | 8.5 |
| Ls | 0.39 nH | 0.36 nH | 11.4 | 10.4 | 8.4 |
| Ld | 2.95 nH | 2.81 nH | 15.6 | 15.2 | 12.6 |

Lower Lg and Ld move the input resonance and the tank up. Cex went from 0.15 to 0.17 pF
(10.5 um square) and Cfix from 0.22 to 0.28 pF (13.5 um square). The tuning bench (schematic) then
puts the best code at 17 at tt, 10 at ss_hot, 11 at ss_cold and 27 at ff_cold, and the startup
bench meets every row at the four corners.

The two-frequency ladder fit gives narrow lines more low-frequency inductance than the bar's
internal inductance (0.17 nH against about 0.05 nH on an 8 um turn). On tightly coupled spirals of
8 um or less at 2 um spacing, the reduced inductance matrix is then no longer positive definite,
and a network built from it would not be passive. The tool refuses such a geometry with an error.
The shipped coils are 14 um and wider and keep a clear margin. A ladder fitted to the bar's own
internal inductance would remove this limit.
