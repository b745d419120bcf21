# Decoupling plates above the kit's largest MIM

The schematic of the stage held its 100 pF of supply decoupling and its 100 pF damped leg as four
130 x 130 um cap_cmim each. The kit's DRC deck refuses any single MIM above 5625 um² (rule MIM.g),
and the cmim PCell caps one device at 8 pF, so a 130 um plate cannot be drawn.

## Fix

Each 25 pF plate is drawn as four 65 x 65 um plates (4225 um², 6.3 pF), and the stage netlist lists
them as `XCdec ... w=65u l=65u m=16` and `XCdamp ... w=65u l=65u m=16`. The total area is the same,
and the perimeter capacitance grows by about 40 fF on each leg, which is negligible beside 100 pF.
