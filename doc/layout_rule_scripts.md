# Own layout rule scripts

Besides the kit's DRC deck, we measure LU.b and the wide-line spacing rules of the SG13G2 layout
rules (sections 7.2, 5.16, 5.17 and 5.25) with tools/layout_rules.py. It reads the GDS with
klayout.db, flattens the top cell and prints one count per rule. It fails when the GDS is missing or
unreadable, when the top cell is not there, or when the cell has no Activ or no Metal1, because
such a file is not a drawn core and its zeros would mean nothing. A violation is a figure and not
an error, so the run still exits 0.

| Figure | Layers | Line wider than | Run above | Least space |
|---|---|---|---|---|
| lub_violations | N+ Activ in PWell | | | within 20 um of a tie |
| space_m1_wide | Metal1 | 0.3 um | 1 um | 0.22 um |
| space_mx_wide | Metal2 to Metal5 | 0.39 um | 1 um | 0.24 um |
| space_m1_wide10 | Metal1 | 10 um | 10 um | 0.6 um |
| space_mx_wide10 | Metal2 to Metal5 | 10 um | 10 um | 0.6 um |
| space_tm2_wide | TopMetal2 | 5 um | 50 um | 5 um |

## Latch-up

The layers are derived as in the kit's deck. PWell is the cell's extent less NWell, PWell:block
and the rim of DigiSub. An N+ area is Activ outside pSD and nSD:block, in PWell. A substrate tie
is Activ under pSD in PWell. Every point of an N+ area must lie within 20 um of a tie, so a long
N+ area with a tie at one end is counted once for the part beyond 20 um. The ties are grown by a
256-sided polygon inscribed in the 20 um circle, which is exact along the axes and at most 2 nm
strict on a diagonal. Every part that is left is printed with its box.

## Wide lines

A wide line is what survives an opening (shrink, then grow) by half the width limit, so a line of
exactly 0.3 um on Metal1 is not wide. The run is the length over which the facing edges of the
wide part and its neighbour project onto each other, and it must exceed the limit by 1 nm, as in
the kit's deck. The space is the projected distance between those edges. Each place is counted
once, also when both lines are wide and the gap is found from both sides. A notch between two
wide arms of one shape counts as a space. IND regions are not exempted on TopMetal2, since the
coils stay outside the core.

## Shielding hid two wide lines

The first version used KLayout's separation check with its default shielding and missed two wide
Metal1 lines 0.21 um apart. Each wide part lies on its own metal, and the coincident edge of the
metal shielded the pair. We turn shielding off. An edge within the limit behind a closer shape
would need a width and a space below the plain minimums of the layer, so a layout that meets those
gets no extra reports. The test with two wide lines covers this.

## Comparison with the kit's deck

We ran the kit's deck (tables metal1, topmetal2 and latchup, one process) on a probe layout of six
cases, the one that test_probe_layout builds. Our script flags all six and the deck three:

| Case | Kit's deck | Our script |
|---|---|---|
| Metal1 lines 0.5 and 0.16 um wide, 0.21 um apart, run 2 um | M1.e | space_m1_wide |
| two Metal1 lines 0.5 um wide, 0.21 um apart, run 5 um | not flagged | space_m1_wide |
| two TopMetal2 lines 6 um wide, 4.9 um apart, run 60 um | not flagged | space_tm2_wide |
| N+ square 21 um from a tie along the axis | LU.b | lub_violations |
| N+ square 20.5 um from a tie on the diagonal | LU.b | lub_violations |
| N+ strip reaching from 5 to 25 um off a tie | not flagged | lub_violations (last 4 um) |

The deck's wide-line checks have the form of our first version, a shielded separation check
between the metal and its own wide part. Its LU.b flags only N+ shapes with no part near a tie.
The two checks are therefore not redundant, and our rows gate the cases that the deck lets
through.

## Drawn core

On the drawn core (build/gds/lna_core.gds from tools/draw_core.py, 634.0 by 685.4 um, 106 N+
areas and 54 ties) every figure was 0 (`make rules`, drawn layout, no corner). The run took
0.4 s. tools/plot_layout.py wrote the picture below from the same GDS with the kit's
layer colours (`make png`).

![lna_core layout](lna_core_layout.png)

## Drawn bias mirror

The bias mirror (build/gds/bias_mirror.gds, 100.1 by 67.9 um, 11 active areas) is judged by the
same script in the same run; `make rules` passes both layouts and prints each one's figures and
then their sums, which the rows of signoff/core.toml read. Every figure of the bias mirror was 0.
