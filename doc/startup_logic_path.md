# Start-up search never ran in a clone with capitals in its path

In a clone whose path held capitals, the startup bench stopped with "the search did not finish
(done is low at the end)". Icarus had printed "Unable to open input file", so the search logic
never ran and every output of d_cosim stayed low.

## Cause

The search deck named the compiled logic by its absolute path in the sim_args string of the
d_cosim model. ngspice lowercases the strings of a .model line, so the path that reached Icarus
did not exist.

## Fix

The bench copies the compiled logic into its run folder, and the search deck names it
peak_search_cosim.vvp, a lowercase path relative to the run folder in which ngspice runs. A test
builds the logic under a folder named Projects/Osarel, runs the bench's own d_cosim model line in a
small deck from there, and checks that the code leaves its reset value, det_en rises and done is
high at the end.

When Icarus cannot open the logic, ngspice sometimes hangs instead of finishing with the outputs
low. The test therefore runs its deck without the logic under a 20 s limit, and the startup bench
checks that the compiled logic exists before it starts.
