# Drawn comparator decided for one input

On the first extracted cores the startup bench kept code 0 at every corner, and the offset bench
(tt, extracted, nominal devices) found q high at every compare, straight and swapped, over the
whole ramp of env - hold from -24 to +10 mV. The comparator always decided for its ina input.

## Cause

The extracted netlist showed 2.4 fF from the comparator clock to ina and 0.1 fF to inb. The clock
track in the latch's channel lay next to the ina track, and the ina spine ran 3 um from the clock
spine over about 48 um, while the inb spine sat twice as far away. When the clock rose, ina was
kicked up by tens of mV before the transmission gate could return it, which decided the latch.

## Fix

The layout script puts the compared levels (env, hold, ina, inb) on the far tracks of each
channel, side by side, and gives them the outermost spine columns, beside each other and the
supplies only. The clock coupling fell to 0.38 fF on ina and 0.11 fF on inb, and the offset bench
(tt, extracted, nominal devices) reads -3.0 mV. The remaining difference still costs the search
about 3 mV of keep threshold and is one cause of the open function rows.
