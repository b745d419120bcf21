# Report at the end of a stopped search

Every start-up search, transistor and model, ends on `stop when v(done_late) > 0.9`, and its log
then shows `doAnalyses: Too many iterations without convergence` where a plain RC deck stopped the
same way shows `doAnalyses: pause requested`. We had to know whether the last time step failed.

## What the report is

- The stop ends the transient as a pause, and ngspice reports a pause through `doAnalyses:` like
  any other early end. The text comes from ngspice's error-string routine, which prints the last
  message left behind by any earlier failure in place of the pause's own words. A Newton solve that
  reached its iteration limit and was then cured by a smaller step, or by gmin stepping at the
  operating point, leaves "Too many iterations without convergence" behind. The search decks
  start with dynamic gmin stepping at the operating point.
- tests/cases/rfmeas_cosim_stop.sp runs the search logic through d_cosim with an RC on done and
  stops the same way. Its log reads `doAnalyses: pause requested` (test
  `test_stop_condition_ends_a_cosim_run`).
- The search deck at tt (extracted core, commit 2c24ea5) was stopped early, on det_en through
  10 kohm and 1 pF, and run again with no stop to a later end. The stopped run printed the
  iteration message at 106.475 ns after 5 554 time points. The run without the stop had the same
  5 554 time points with bit-identical values of env, hold, the tank, rfout and the stop node up to
  that point, went on at steps of 22 ps, and printed no report. The last step of the stopped run
  was accepted and is the same as in a run that goes on.

## How the benches read it

tools/rfmeas.py fails a run on any `doAnalyses:` line, except one that comes right after a met
stop condition, where it is the pause. A real failure of the transient ends the run without a met
stop condition before it, or with "timestep too small", and fails the bench. The search benches
also check that done is high at the end of the run.
