# Search numerics

The startup bench runs the whole circuit from reset with the carrier in every time step, so the
integration rule and the step limit set both the search's CPU time and how well env follows the
tank. A keep turns on env minus hold at a compare, which moves by 0.6 mV a code near the kept
code, so the bench's setting must give the same compares as the sign-off header's numerics (Gear,
reltol 1e-4).

## Setting

The search deck sets the trapezoidal rule at reltol 1e-3 with an 18 ps step limit and `xtrtol=7`,
since the XSPICE devices of the logic force trtol to 1 otherwise. This setting keeps the same codes
as the header's numerics at every corner. env minus hold stays within 0.8 to 1.6 mV of the
reference. A 12.5 ps step cuts that error to 0.25 to 0.44 mV but costs 40 % more, and the sign-off's eight
searches would then take about 700 s more than the two-core CI can spare. Neither reaches the
0.1 mV we aimed at, and that item stays open in signoff/pending.

## Convergence run

Each setting ran the search deck of the startup bench, with the extracted core less its shorted
dummies and identical fingers merged (nominal devices), from commit 9c6a8b2 with the bench
`search_trap_xtrtol7_12p5` added (`signoff sim convergence/convergence.toml BENCH --corner C`, six
runs at once on eight cores). The 18 ps runs and those at ss_hot and ss_cold came from the decks
of f653312 with the benches of later commits, which changed no deck. `make convergence` repeats
the reference and the bench's own setting and compares them with `benches/startup/convergence.py compare`.

| Bench | Setting | tt kept | tt largest change | tt CPU | ff_cold kept | ff_cold largest change | ff_cold CPU |
|---|---|---|---|---|---|---|---|
| search_reference | gear, reltol 1e-4 | 8 | | 2 104 s | 6, 12 | | 2 167 s |
| search_trap_xtrtol7 | trap, reltol 1e-3, 25 ps | 8 | 2.52 mV | 369 s | 6, 14 | 8.18 mV | 409 s |
| search_trap_1e4_xtrtol7 | trap, reltol 1e-4, 25 ps | 8 | 0.72 mV | 744 s | 6, 12 | 0.97 mV | 781 s |
| search_trap_xtrtol7_12p5 | trap, reltol 1e-3, 12.5 ps | 8 | 0.35 mV | 617 s | 6, 12 | 0.44 mV | 630 s |
| search_trap_xtrtol7_18p | trap, reltol 1e-3, 18 ps | 8 | 1.12 mV | 446 s | 6, 12 | 1.63 mV | 459 s |
| search_trap_xtrtol7_20p | trap, reltol 1e-3, 20 ps | 8 | 1.56 mV | 394 s | 6, 13 | 8.62 mV | 410 s |

At ss_hot and ss_cold (supply 1.08 V):

| Bench | Setting | ss_hot kept | ss_hot largest change | ss_hot CPU | ss_cold kept | ss_cold largest change | ss_cold CPU |
|---|---|---|---|---|---|---|---|
| search_reference | gear, reltol 1e-4 | none | | 1 954 s | 2, 5 | | 2 031 s |
| search_trap_xtrtol7_12p5 | trap, reltol 1e-3, 12.5 ps | none | 0.28 mV | 627 s | 2, 5 | 0.25 mV | 653 s |
| search_trap_xtrtol7_18p | trap, reltol 1e-3, 18 ps | none | 0.79 mV | 458 s | 2, 5 | 0.93 mV | 473 s |
| search_trap_xtrtol7_20p | trap, reltol 1e-3, 20 ps | none | 0.99 mV | 389 s | 2, 6 | 1.51 mV | 402 s |

The largest change is that of env minus hold over the carrier period before each of the 62
compares, against the reference. Every search ended at 4.305 us (tt), 4.249 us (ss_hot), 4.369 us
(ss_cold) and 4.363 us (ff_cold). The
first setting was the bench's before, less trtol. At ff_cold it chose code 14 where the reference
chose 12, and the clean-clone CI run of c45ebdb, at trtol 1 and with every finger simulated, chose
13. Rerun at tt with two to eight runs on the machine, the 25 ps and the 12.5 ps settings took 356 s
and 672 s.

The 20 ps runs came from the decks of 0ef8f7d, four at once on eight cores. At 20 ps the search
kept code 13 at ff_cold and 6 at ss_cold, where the reference keeps 12 and 5, so 18 ps stays the
longest step tried that keeps the reference's codes.

## Where the error comes from

The trapezoidal rule keeps the tank's amplitude but warps its frequency. At a step h the tank
responds as if the tone lay at (2/h) tan(wh/2), 1.2 % above 2.44 GHz at 25 ps and 0.3 % at
12.5 ps. The error therefore grows with the distance of the code from the tank's peak. At tt it
reaches 2.5 mV at code 31 with 25 ps steps and 0.33 mV with 12.5 ps, and only 0.03 to 0.08 mV at
codes 1 to 7. Halving the step cut the largest change by a factor of 7, so 0.1 mV would need a
step near 7 ps, which costs about as much as the reference itself. Eight searches at that cost
would take 4.5 hours of CPU, well outside the CI's budget.

## Effect on the rows

At ff_cold the converged search keeps codes 6 and 12, where the 25 ps setting kept 13 in the
clean-clone CI run of c45ebdb. The transistors' S21 at the chosen code then falls from 16.41 dB to
16.33 dB (small-signal deck of the startup bench in the run folder of search_trap_xtrtol7_12p5 at
ff_cold, codes 12, 13 and 14: 16.331, 16.413 and 16.482 dB). The model's own search keeps codes 8
and 18 at 16.84 dB (mc bench, nominal devices, `signoff sim signoff/osarel.toml mc --corner
ff_cold --samples 0`), so model_agree reads +0.51 dB against its limit of 0.5 dB. The row had
passed at +0.43 dB only because the search's numerics moved the transistors' code. The model's
envelope run then moved to the search's 18 ps step, after which the model keeps 7 and 14 and the
row reads +0.24 dB (Model search against the transistor search at ff_cold, Step of the envelope
run). The gain lost at ff_cold grows from 0.80 dB to about 0.88 dB, still within 1 dB.

## Open

- env minus hold within 0.1 mV of the header's numerics at every compare is not reached. The best
  setting found, at 12.5 ps, reads 0.25 to 0.44 mV over the corners, and the one in use 0.79 to
  1.6 mV.

## Rerun with the preamplifier

The comparator with its preamplifier keeps a code on a lead of a fraction of a millivolt, so we
ran the reference again on the circuit of e90e769 at all four corners (`signoff sim
convergence/convergence.toml search_reference --corner C`, four at once on eight cores, in a clone
of that commit) and compared it with the startup bench's own searches of the clean-clone CI run
of the same commit (`benches/startup/convergence.py compare`). Settings other than the bench's ran
from the same clone.

| Corner | Reference kept (CPU) | 18 ps kept | 18 ps largest change | 12.5 ps kept | 12.5 ps largest change |
|---|---|---|---|---|---|
| tt | 2 4 7 10 (2 223 s) | 2 4 7 10 | 0.82 mV | 2 4 7 10 | 0.21 mV |
| ss_hot | 4 (2 097 s) | 5 | 2.06 mV | 4 | 0.15 mV |
| ss_cold | 2 4 7 (2 197 s) | 2 4 7 | 0.75 mV | not run | |
| ff_cold | 2 4 6 8 10 12 14 16 19 23 (2 459 s) | 2 4 6 8 10 12 14 17 20 | 2.87 mV | see below | |

At ss_hot the trapezoidal rule at reltol 1e-4 and 25 ps kept code 5 like the 18 ps setting, with
a largest change of 2.15 mV. The 18 ps setting, which CI runs, ends on other codes than the
reference at ss_hot (5 against 4) and at ff_cold (20 against 23). At the reference's codes the
search would lose 0.099 dB at ss_hot and 0.095 dB at ff_cold, where the bench reads 0.065 and
0.210 dB, so the search_loss row holds on both. The 12.5 ps setting took 652 to 690 s a search,
about 45 % more than 18 ps, and the setting of the bench stays open in signoff/pending.

The circuit of 12bef03, on which the clean-clone CI run of the README's results was made, differs
from that of e90e769 in the hold's kick capacitor (2.05 um against 2 um) and one substrate tap in
the comparator. Its 18 ps searches kept 2 4 7 10 at tt, 6 at ss_hot, 2 4 7 at ss_cold and
2 4 6 8 10 12 15 18 23 at ff_cold. The reference was not rerun on 12bef03.
