# vdd shorted to vss in the first drawn core

The first extraction of lna_core (`signoff extract signoff/core.toml lna_core`) stopped with the
ports vdd and vss shorted. A connectivity trace over the metal and via layers alone showed the short
needed Via4 and Metal5.

## Cause

The top plate of every cap_cmim is brought down through a Metal5 island beside the plate. The island
was placed at a fixed height above the MIM and sized from the width of its net. For the 2 um supply
nets the island grew down onto the Metal5 bottom plate, so every decoupling cap joined its vdd top
plate to its vss bottom plate.

## Fix

The island is now placed from its own size: its lower edge keeps 0.6 um from the bottom plate for
every net width. The extraction matched the schematic uniquely after the change.
