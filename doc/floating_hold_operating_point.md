# Tuning bench past its time limit at ss_cold

After the comparator gained its gate resistors and larger pairs, the tuning bench at ss_cold
(crossing configuration, extracted core) stopped at its 30-minute limit after 11 of its 256
operating points. Every operating point failed dynamic gmin, true gmin and source stepping and
fell back to a transient run of about 50 s. At tt, ss_hot and ff_cold dynamic gmin still
converged, and the whole bench took about a minute.

## Cause

While smp is low, hold has no DC path: it sees only Chold, the open hold switch and, through the
swap switches and the new gate resistors, the comparator's gates. We ran one operating point of the
deck alone (ss_cold, extracted). It converged with dynamic gmin once smp was tied high, or once
every node had a 1 Tohm shunt, and it still failed with the gate resistors replaced by ideal ones.

## Fix

The sign-off and crossing configurations set rshunt=1e12, 1 Tohm from every node to ground, which
stands in for junction leakage. Against the 1.45 pF hold it gives a time constant of 1.45 s, far
beyond any transient here. The tuning bench at ss_cold then took 64 s (tuning bench, ss_cold,
extracted), and the clean-clone CI run passed with it.
