# Rollett K below 1 at 100 MHz on the extracted core

The tuning bench on the first extracted cores gave k_min between 0.13 and 0.53 at 0.1 GHz, where the
schematic gives 4.5 at 2.7 GHz. The tuning bench's deck was then run on its own in ngspice at
code 0 (tt, detector off), once with the extracted wiring capacitors and once without.
Without them K was 4.2, and S12 at 0.1 GHz was 1.8e-6 against 8.4e-5 with them.

## Cause

At 100 MHz the input and output are almost lossless reflections behind Cin and Cout, so K rests on
a very small S12. The out track ran from its spine along the channel next to the rf track over the
input capacitor, which gave 1.4 fF from rf to out. That capacitance alone accounts for the S12.

## Fix

Ports that appear in one row only (rf, out, vb, vbd, the bits and the logic inputs) are labelled on
their own track and get no spine, so their tracks span only their own pins. Cout and Cin
now sit at opposite ends of their row. The extracted tuning bench gives k_min of 3.1 (tt),
3.8 (ss_hot) and 2.6 (ff_cold), each near 2.6 GHz.
