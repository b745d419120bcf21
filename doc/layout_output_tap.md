# Output tap after the tank resistor left

Removing the 1 kohm resistor from the stage's second row moved Cout, the row's first part, to the
left. Cout has both plates on RF nets, so its bottom plate climbs to TopMetal2 through a TopMetal1
pad that hangs below its right end. At 24 um square that pad came to lie 1.0 um above the
TopMetal1 tab of a bank unit in the row below, and DRC failed TM1.b (1.64 um) at (16.97, 184.49)
(`signoff run signoff/core.toml --only drc`).

## Attempts

| Cout | DRC | LVS |
|---|---|---|
| 24 by 24 um, first in the row | TM1.b at (16.97, 184.49) | match |
| 22 by 26.2 um | TM1.b at (15.87, 184.49) | not run |
| 27 by 21.4 um and 26.2 by 22 um | clean | d shorted to vss |

The cause of the short with the wider plates was not found. The out landing and its vss return
move with the plate's right end and its height, and one of them then touched the d wiring.

## Fix

Cout stays 24 um square, and two substrate taps now open the row, which move the pad to the right,
clear of the bank units' tabs. DRC and LVS pass on both cells in the clean-clone CI run of
7815735.
