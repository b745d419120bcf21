# Comparator output inverted and held its last decision

The first StrongARM drove a NAND set-reset latch straight from outa and outb, and the latch pins
were crossed. The comparator bench at typical (schematic, tt) showed two faults: q was high when
inp was below inn, the opposite of the block's description, so the search would have kept every
worse code; and once the pins were set right, a stepped-input run showed 5 to 10 mV of hysteresis:
q changed state only 5 to 10 mV past the crossing, in the direction of the last decision.

## Cause

The polarity came from the NAND pin order (set and reset swapped). The hysteresis came from the
latch's Miller capacitance. Before the two outputs part, both fall by about 0.55 V. The NAND whose
other input is high (the armed side, set by the last decision) amplifies that fall, and its gate to
drain capacitance slows the fall of its own StrongARM output. The last decision is then favoured.

## Fix

outa and outb now drive only two equal inverters with a threshold near 0.45 V. These drive a NOR
set-reset latch, whose state no longer reaches the StrongARM outputs, and a dummy inverter loads
the second latch node like the output buffer loads the first. The comparator bench at typical
(schematic, tt) then gives an offset of 0.05 mV without swap and 0.01 mV with swap, the
resolution of its ramp, and q falls and rises on the right compares.
