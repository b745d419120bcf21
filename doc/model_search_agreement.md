# Model search against the transistor search at ff_cold

The model's calibrated S21 must lie within 0.5 dB of the transistors', each at the code of its own
search. At ff_cold the gain still rises by 0.07 dB a code between codes 13 and 20, and the
transistor search keeps code 6 and then code 13 and stops there (gain 16.413 dB, 0.80 dB below
the best code). The search keeps a code only when env has risen about 5.5 mV above the hold, so
its last code depends on where the earlier keeps fell. A model search that keeps one code later
ends several codes further up the slope.

## Runs

Each attempt was judged on the model part of the model bench at ff_cold with nominal devices
(`signoff sim signoff/osarel.toml mc --corner ff_cold --samples 0`, the same decks and fit), against
the transistor search of the clean-clone CI run of e667aa9 (code 13, 16.413 dB).

| Attempt | Model | Model code | Model S21 at it | Error |
|---|---|---|---|---|
| 1 | lumped stage, linear swing table, k from AC and nut from operating points, one hold error | 18 | 16.950 dB | +0.537 dB (model bench, `--corner ff_cold`) |
| 2 | hold error growing with the level, k and nut refitted on the detector alone with the tone; then vdd as a port with the supply feed | 17, then 20 | 16.884, then 16.974 dB | +0.47, then +0.56 dB |
| 3 | swing table and k refitted to env in the whole circuit with the tone at 25 ps | 19 | 16.907 dB | +0.494 dB |
| 3, damped | the same, with the model search's trapezoidal rule damped (below) | 18 | 16.841 dB | +0.428 dB |

## Causes

- The linear swing table let env rise 51 mV from code 1 to code 31 where the transistor search
  saw 31 mV (911 to 942 mV, a run of the transistor search deck with env and hold written out).
  The stage compresses at the top codes: the swing at d is 0.50 V at code 29 where the linear
  table gives 0.55 V.
- The detector alone, driven by a clean sine at d, does not see that compression, so refitting
  the law there moved the level but not the slope.
- The whole circuit with the tone gives the right levels only with the transistor search's 25 ps
  step. At 40 ps env at the top code came out 9 mV low.

## Fix

The bench now runs the whole extracted circuit with the tone at the codes of the smallest and
largest linear swing and fits the table as alpha (linear swing) ^ beta with the follower's gain k
so that env matches at both (beta 0.72 at ff_cold, 0.65 at tt). The model's env then follows the
transistor search's within 2 mV from code 1 to code 31 at ff_cold (911.6 and 939.5 mV against
911.1 and 941.2 mV). Its gain at each code lies within 0.12 dB of the transistors' at every corner
(the model's AC over every code against the start-up bench's, nominal devices).
What remains at ff_cold is the search's own spacing of keeps: the model keeps 8 and 19 where the
transistors keep 6 and 13.

## Integration method

The model search first ran with the transistor search's setting, the trapezoidal rule at reltol
1e-3. In the clean-clone CI run of 3ef1580, 2 of the 200 Monte Carlo samples at ss_hot (seeds 21
and 162) stopped there with a time step too small in a latch decision. Damping the rule (xmu 0.3)
finished those two, but in the clean-clone CI run of a568085 it stopped 7 others (seeds 10, 14, 69,
82, 117, 140 and 141), each 2 to 3 ns after a clock edge while the comparator regenerated. At
reltol 1e-3 Newton may leave 0.6 mV at env, more than the margin on which a code is kept or lost,
so the last code also moved with the method.

The search now keeps the sign-off header's own setting, Gear at reltol 1e-4. Run over the 200
sample folders of the CI run of a568085 (the same fitted models, the search deck alone), every
sample finished. The model's loss to its best code was 0.226 dB on average and 0.36 dB at most,
and 25 of the first 89 samples ended on another code than with the damped rule. With nominal devices
the trapezoidal rule at reltol 1e-4 gave the same codes as Gear at every corner, which the
setting of reltol 1e-3 did not:

| Corner | Transistor search | Trapezoidal, 1e-3 | Gear, 1e-3 | Damped, 1e-3 | Trapezoidal, 1e-4 | Gear, 1e-4, as used |
|---|---|---|---|---|---|---|
| tt | 8, 15.073 dB | 12 | 12 | 12 | 12 | 12, 15.344 dB, +0.27 dB |
| ss_hot | 0, 13.332 dB | 0 | 0 | 8 | 0 | 0, 13.417 dB, +0.09 dB |
| ss_cold | 6, 14.797 dB | 8 | 8 | 8 | 8 | 8, 14.954 dB, +0.16 dB |
| ff_cold | 13, 16.413 dB | 19 | 20 (+0.56 dB) | 18 | 18 | 18, 16.841 dB, +0.43 dB |

The nominal model codes at reltol 1e-4 are from the search deck run alone in the model folders of
the model bench of the CI run of a568085. The codes at reltol 1e-3 are from the model part of the
model bench (`signoff sim signoff/osarel.toml mc --corner CORNER --samples 0`). The transistor
codes and S21 are from the model bench's own transistor searches, which still run at reltol 1e-3
because each takes 1 200 to 1 600 s of CPU time at it. The agreement at ff_cold holds with 0.07 dB
to spare, and one more kept code there can take it past the limit.

The trapezoidal rule at reltol 1e-4 does not hold over the Monte Carlo samples, though. Run over
the 200 sample folders of the CI run of c15e21d, it finished every sample but chose another code
in 3 of them (One die per Monte Carlo sample, and its CPU time, section Integration rule and linear
solver of the search), so the search keeps Gear.

## Step of the envelope run

The transistor search moved to an 18 ps step (Search numerics), and the transistor search then kept
codes 6 and 12 at ff_cold. The envelope run that fits the swing law stayed at 25 ps, and the model
kept 8 and 18, so model_agree read +0.510 dB in the clean-clone CI run of c15e21d.

We read env and hold before each of the 62 compares in the search traces of that run. The model's
env rose 1.2 to 1.3 mV a code below code 12 where the transistors' rose 1.5 to 1.8 mV, and the model
kept its first code two codes later. With its swing table shifted so that its env met the
transistors' at every compare, the same model kept 6 and 12. The gain of each code lay within
0.10 dB of the transistors', so the slope came from the fitted law and not from the bank.

The fit was then rerun on the model folders of that run with the envelope run at other settings
(benches/model/run.py model() with only the deck's option and step changed, the model search as
in the bench):

| Envelope run | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| trapezoidal, 1e-3, 25 ps (before) | 12, +0.271 dB | 0, +0.085 dB | 8, +0.200 dB | 18, +0.510 dB |
| Gear, 1e-4, 25 ps | | | | 18 |
| Gear, 1e-4, 10 ps | | | | 18 |
| trapezoidal, 1e-3, 18 ps (now) | 8, +0.059 dB | 0, +0.085 dB | 9, +0.232 dB | 14, +0.244 dB |

Each cell gives the model's code and its S21 minus the transistors' (codes 8, 0, 5 and 12, with
15.073, 13.332, 14.754 and 16.331 dB). The Gear runs show that the agreement does not come from a
converged envelope run. The law must see the carrier at the numerics of the search whose env it
stands for, so the envelope run now takes the search's rule and step, and a test holds the two
decks to the same step, rule and reltol. At 18 ps the envelope run of ss_hot sample 1 takes 9.3 s
of CPU time in place of 7.1 s.
