# Envelope windows that drift at ff_cold

A Monte Carlo sample refits the model's swing law from a 40 ns envelope run, in which three equal
windows close each code and the level they approach is taken as env. In the clean-clone CI run of
d6b7c77, 20 of the 50 samples at ff_cold stopped with "env does not settle toward one level", and
the rows mc_ff and mc_ff_loss could not be judged.

## Cause

With the resistor across the tank gone, env at the top code sits near 0.998 V at ff_cold and
still creeps up by 0.02 to 0.03 mV a window (sample 2: 997.849, 997.873 and 997.906 mV, steps of
0.0243 and 0.0329 mV). The steps do not shrink, so no settling exponential fits them, and the
extrapolation refused them. The other 30 samples and the nominal run settled within the floor of
1 uV or fitted an exponential.

## Fix

Windows whose two steps both lie below 0.05 mV count as settled, and the last window is the level.
0.05 mV is well inside the envelope run's own numerical error, which stays an open numerics item
at about 1 mV, and the drift over the rest of a code is of the same size. tests/test_model.py
holds sample 2's steps as a case.
