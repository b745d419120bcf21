# Uneven bank steps on the extracted core

With d on TopMetal2, the tuning bench on the extracted core (tt) moved the gain peak by 1.27 %
from code 7 to code 8, against about 0.3 % for one LSB and 0.27 % from code 23 to 24. A target
that falls in such a gap is missed by up to half the step.

## Cause

An open switch leaves its unit in series with the capacitance of the switch node n, so the step of
a bit is the unit minus that series value. The extraction gave n0 34 fF of wiring for its single
20 fF unit, and n4 11 fF per unit. Every n track ran from a spine far to the left of the array,
and the n0 track lay 0.6 um from the g4 track (6.9 fF) along each bank row. The small bits thus
kept much of their capacitance when open and stepped too little.

## Fix

Spines whose rows do not overlap now share a column, with the switch nodes nearest the rows, and
the n tracks keep 2 um to their neighbours. The extracted wiring per unit is now 18.6 fF (n0),
17 fF (n1), 14 fF (n2), 12 fF (n3) and 10 fF (n4). The largest step between neighbouring codes
is 0.7 % at tt, ss_hot and ff_cold, and the best codes are 15, 6 and 27.
