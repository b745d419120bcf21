# Gate coil quality factor below the plan's target

The gate coil (6 turns, 14 um TopMetal2, 292 um outer size) reaches 9.39 nH with Q 10.0 at typical
and Q 8.5 at ss_hot resistance and temperature (tools/coilgen.py on coils/coils.toml, after the
skin ladder's inductance was taken off the main inductors). The noise budget of the plan asks for
Q of at least 12.

## Cause

We swept width, spacing and outer size with the coil tool. Wider turns lower the metal loss but add
oxide capacitance to the 50 ohm cm substrate, and at 10 nH the substrate branch takes over above
about 12 um of width. The best Q found on TopMetal2 over a plain substrate is near 10.

## Fix

None in this version. The startup bench gives an NF of 1.81 dB at tt and 2.38 dB at ss_hot with
this coil (schematic, Cex and Cfix re-centred), inside the specification's 5 dB and the stretch
3.5 dB, so the shortfall costs no row. A patterned ground shield under Lg would cut the substrate loss, and it is the first
remedy if the extracted core misses the NF row.
