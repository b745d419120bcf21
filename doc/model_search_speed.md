# One die per Monte Carlo sample, and its CPU time

A sample of the mc bench fits the model from blocks.sp, refits the swing law from envelope.sp and
runs the model search. The kit draws mismatch per device in netlist order, so every deck of a
sample must place the same devices in the same order. blocks.sp placed the bias mirror before the
core and envelope.sp the core before the mirror, so vq came from one die and env with the tone
from another, and the swing fit absorbed the difference.

## Fix

- The bench writes the sign-off netlist less its shorted dummies once into the run folder
  (die.spice, with `without_shorted()` of the startup bench), and both decks read it.
- blocks.sp places the core before the mirror, as envelope.sp and the chip do.
- envelope.sp reports env at the operating point before the tone (env_quiet), and the bench prints
  its offset from the vq of blocks.sp (detector_vq_offset_mv).

blocks.sp holds d at vdd, while envelope.sp feeds the core through the coils and the supply feed,
so the offset is not zero but a level of each corner (-1.66 mV at tt, -1.87 mV at ff_cold and
-1.46 mV at ss_hot, nominal devices). On one die it stays at that level from sample to sample.
The test on a small die of kit devices with mismatch (tests/test_model.py, one die) finds 4.5 uV
between the decks in one order and 4.2 mV with the mirror placed first.

Three mismatch samples at ss_hot (`signoff sim signoff/osarel.toml mc --corner ss_hot --samples 3`):

| Figure | Before (2c24ea5) | After (1adf34f) |
|---|---|---|
| detector_vq | 556.7 to 562.9 mV | 562.4 to 564.9 mV |
| detector_k | 0.4203 to 0.4495 (sigma 0.0163) | 0.4285 to 0.4297 (sigma 0.00066) |
| detector_beta | 1.071 to 1.193 (sigma 0.0625) | 1.1636 to 1.1666 (sigma 0.0016) |
| detector_vq_offset_mv | not measured | -1.52 to -1.38 (sigma 0.07) |
| model_code | 0 to 7 | 0 to 7 |
| within_1db | 1, 1, 1 | 1, 1, 1 |

The spread of k and beta falls by a factor of 25 to 40, since the swing fit no longer takes up
the difference between two dies. The comparator of the model search is still cut from the core
and placed alone, so its devices take the first draws of the seed and not those of their places
in the core. Its offset is a fair draw, but not the one of the die that blocks.sp simulates.

## Profile

One sample at tt with nominal devices, the decks of the mc run of 2c24ea5 rerun with
`rusage all` on one thread:

| Deck | CPU time | Time points (rejected) | Newton iterations | Device load |
|---|---|---|---|---|
| blocks.sp | 7.4 s | 401 (53) | 4 786 | 6.1 s |
| envelope.sp | 15.9 s | 3 215 (1) | 9 883 | 13.9 s |
| model_ac.sp | 0.2 s | | | |
| model_search.sp, to 4.31 us | 20.3 s | 31 514 (6 330) | 90 951 | 18.6 s |

Device evaluation takes nearly all of the time in every deck, and netlist loading and parsing
less than 1 s in all, so running the decks in one process would save little. Most of the search's
time points fall within 2 ns after a clock edge, where the bridges and the comparator switch, and
about 1 a nanosecond elsewhere (the 1 ns maximum step).

## Changes and their checks

- The shorted dummies are left out of blocks.sp and envelope.sp. The model's figures at tt were
  unchanged, and the fit took 5.6 s in place of 7.7 s. envelope.sp then takes 11.7 s.
- The model search sets `xtrtol=7`, since the XSPICE devices force trtol to 1. At tt it took
  13.2 s to the same 4.31 us, with 21 010 time points (3 739 rejected). That is 3.1 s of CPU a
  simulated microsecond against 4.7 s, so a search that runs its whole 6.0 us would take about
  19 s in place of 28 s.

Each search was rerun with trtol left at 1 in a copy of its run folder, with the same fitted model:

| Case | Kept codes | Chosen code | Largest change of env minus hold at a compare (62 compares) | Smallest env minus hold |
|---|---|---|---|---|
| tt, nominal (run of 2c24ea5) | 12, both | 12, both | 0.051 mV | 0.038 mV |
| ff_cold, nominal (run of 0050e4f) | 8, 18, both | 18, both | 0.080 mV | 0.002 mV |
| ss_hot, nominal (run of 0050e4f) | none, both | 0, both | 0.011 mV | 0.089 mV |
| ss_hot, sample 1 of 3 (run of 0050e4f) | 1, 3, 5, 7, both | 7, both | 0.011 mV | 0.004 mV |

## The envelope deck's numerics

envelope.sp sets `.option reltol=1e-3 method=trap` after the configuration's Gear rule at
reltol 1e-4. Its copy from the tt run of 1adf34f, with the option line and without it:

| Setting | env_low | env_top | Time points | CPU time |
|---|---|---|---|---|
| trap, reltol 1e-3 (kept) | 764.67 mV | 774.71 mV | 3 215 | 11.7 s |
| gear, reltol 1e-4 (configuration) | 763.03 mV | 773.87 mV | 10 001 | 34.6 s |
| trap, reltol 1e-4 | 764.23 mV | 776.59 mV | 6 400 | 24.5 s |
| trap, reltol 1e-3, 50 ns with the code step at 25 ns | 762.13 mV | 774.20 mV | 2 015 | 7.4 s |

The kept setting lies 1.64 mV (env_low) and 0.85 mV (env_top) from the configuration's own
numerics, outside 0.1 mV, and the three settings spread by up to 2.7 mV. That run was not
repeated at ff_cold, and no setting within 0.1 mV of the configuration's has been found, so the
deck keeps its option line for now. The shorter run moves env_low by 2.5 mV, because env has not
settled at the low code by 25 ns, so the deck keeps its 80 ns.

## The model's figures before and after

The mc bench with nominal devices gave the same model_code, model_best_code and model_s21_db at
tt (12, 19, 15.344 dB), ff_cold (18, 29, 16.841 dB), ss_hot (0, 11, 13.417 dB) and ss_cold
(8, 13, 14.954 dB) before the change (run of 2c24ea5) and with both changes (run of 0050e4f).
The three samples at ss_hot gave the same codes and S21 with and without xtrtol.

## The search's clock and step limit

The clock came from a pulse source through an adc_bridge. Each of its edges placed two
breakpoints, after which ngspice cut the step to 10 ps and let it grow again, so an idle cycle took
60 time points. The clock is now a d_osc in the logic's own domain. Its events reach the logic
without forcing analog time points, and they fall at 10.15 ns and every 20 ns after, where the
bridged source crossed vdd/2 plus the bridge's 100 ps. The bridge itself saw 10.17 ns, since the
analog step landed there. With the edges gone, the 1 ns step limit from `tran 1n` set most of the
remaining points between edges, so the limit is now 2 ns. A 5 ns limit saved little more, and in
the longest search below it moved env minus hold at a compare by 0.18 mV.

The search's cost depends on how many codes are kept, so we also ran it at its longest. In a copy
of the run folder the swing table was replaced by one that rises by 50 mV a code
(a0 = 0.1 V, a31 = 1.65 V). Every code is then kept, and the search runs to 6.045 us at tt and
6.109 us at ss_hot. Each search was rerun with `rusage all` in a copy of the run folders of
`signoff sim signoff/osarel.toml mc --corner C --samples 0 -j 1` at 9c6a8b2:

| Case | Setting | Time points (rejected) | Newton iterations | CPU time |
|---|---|---|---|---|
| tt, to 4.31 us | pulse source, 1 ns (9c6a8b2) | 21 012 (3 740) | 63 504 | 17.8 s |
| tt, to 4.31 us | d_osc, 1 ns | 16 958 (3 807) | 52 914 | 17.1 s |
| tt, to 4.31 us | d_osc, 5 ns | 14 788 (3 811) | 50 177 | 13.6 s |
| tt, to 4.31 us | d_osc, 2 ns (b88c915) | 15 435 (3 768) | 50 252 | 12.4 s |
| tt, every code kept | pulse source, 1 ns (9c6a8b2) | 26 304 (4 053) | 77 805 | 19.2 s |
| tt, every code kept | d_osc, 2 ns (b88c915) | 18 626 (4 273) | 59 438 | 14.7 s |
| ss_hot, every code kept | pulse source, 1 ns (9c6a8b2) | 25 973 (4 010) | 76 980 | 19.0 s |
| ss_hot, every code kept | d_osc, 2 ns (b88c915) | 17 779 (4 058) | 56 895 | 13.9 s |

Other work shared the machine (a load average of 5 to 7 on 8 cores), and one deck's CPU time
varied by up to a third between repeats (17.8 to 24.0 s for the old deck at tt). Each CPU time
here is the fastest of one to four runs. The iteration counts do not vary and are the firmer
measure. At the longest search the new deck kept the same
32 codes, and env minus hold at the latch's clock edge moved by at most 0.035 mV at tt and
0.038 mV at ss_hot over the 62 compares.

In a search at its longest, the compares take most of the remaining points: 74 to 94 in a cycle
where cmp_en rises and 62 where it falls, against 25 in an idle cycle and 31 where only the code
or smp moves.

With `xtrtol=14`, twice the default, the longest search at tt took 49 033 iterations in place of
59 438 (13.1 s) and kept the same codes, with env minus hold within 0.047 mV. The deck stays at
the default, because the looser truncation bound was not checked on the sign-off bench, and the
samples at ss_hot decide on margins of 0.03 mV.

## Operating points of the block simulations

Every operating point in blocks.sp, the 15 of the AC runs included, failed to converge from the
initial guess in 100 Newton iterations and then converged by gmin stepping. With 400 iterations
allowed the direct attempt still failed. The deck now sets `.option noopiter`, which goes to gmin
stepping at once. Copies of the run folders of 9c6a8b2 with the old and the new deck:

| Case | Newton iterations | CPU time | Largest relative change of an output |
|---|---|---|---|
| tt, nominal | 4 665, now 2 580 | 6.2 s, now 3.7 s | 1.2e-4 (hold_low) |
| ff_cold, nominal | 4 662, now 2 583 | 6.0 s, now 3.7 s | 4.3e-5 (hold_low) |
| ss_hot, nominal | 3 963, now 2 409 | 5.0 s, now 3.7 s | 3.1e-5 (hold_low) |
| ss_hot, sample 1 of 3 | 4 448, now 2 327 | 5.4 s, now 3.3 s | 5.7e-6 (hold_low) |

hold_low is the impedance of the floating hold node at 1 MHz. Every other output moved by less
than 5e-6 of its value.

A larger gmin stepping factor was tried on top at tt. At 100 it took 3 685 iterations, and at
1000 it took 1 937 (3.1 s). The count does not fall steadily with the factor, so the deck keeps the
default.

## Checks of both changes on the sign-off bench

The mc bench was run at 9c6a8b2 and again at b63022b, with nominal devices
(`signoff sim signoff/osarel.toml mc --corner C --samples 0 -j 1`) and with three samples at
ss_hot (`--corner ss_hot --samples 3 -j 1`). env minus hold is read from model_trace.txt at its
last point before cmp_en rises, which is at most 1 ns before the compare.

| Case | Kept codes | Chosen code | Largest change of env minus hold (62 compares) | Smallest env minus hold, before and after |
|---|---|---|---|---|
| tt, nominal | 12, both | 12, both | 0.005 mV | 0.064, 0.062 mV |
| ff_cold, nominal | 8, 18, both | 18, both | 0.014 mV | 0.149, 0.149 mV |
| ss_hot, nominal | none, both | 0, both | 0.006 mV | 0.110, 0.111 mV |
| ss_hot, sample 1 | 1, 3, 5, 7, both | 7, both | 0.013 mV | 0.030, 0.028 mV |
| ss_hot, sample 2 | none, both | 0, both | 0.015 mV | 0.041, 0.028 mV |
| ss_hot, sample 3 | none, both | 0, both | 0.021 mV | 0.114, 0.093 mV |

model_best_code, model_s21_db, detector_k and detector_beta are the same in all six cases. Three
fitted figures moved in their fifth digit, all through the block simulations: detector_eps_slope
at tt (0.0082881, now 0.0082869), detector_eps and detector_eps_slope at ss_hot (0.0004108 and
0.0093309, now 0.0004107 and 0.009332) and stage_fit_error at ss_hot (0.1396, now 0.1397).

## Settled levels from a shorter envelope run

env settles with a time constant of about 5 ns at tt and 7 ns at ss_hot after the tone starts and
again after the code step. The 10 ns windows at the end of each 40 ns code are therefore not quite
settled. At ss_hot env_low still rose by 0.07 mV in the last 2.5 ns, and its settled level lies
about 0.4 mV above the window's average.

We tried a 40 ns run with the code step at 20 ns. Three windows of six carrier periods closed each
code, and the level they approach was taken as env (x3 + d2^2 / (d1 - d2), with d1 and d2 the
steps between the windows). The swing at d was read between 30 and 40 ns. Copies of the nominal
run folders of 9c6a8b2:

| Corner | env_low, 80 ns and 40 ns | env_top, 80 ns and 40 ns | swing_top, 80 ns and 40 ns | CPU time |
|---|---|---|---|---|
| tt | 764.671, 764.790 mV | 774.714, 774.674 mV | 398.1, 404.6 mV | 14.1 s, 7.5 s |
| ff_cold | 910.278, 910.205 mV | 939.531, 939.438 mV | 525.7, 535.3 mV | 13.4 s, 8.1 s |
| ss_hot | 609.808, 610.387 mV | 624.963, 625.073 mV | 303.2, 308.2 mV | 13.0 s, 7.0 s |

The run would halve the deck's cost, but env_low moves by 0.58 mV at ss_hot and 0.12 mV at tt,
outside 0.1 mV of the present setting. Most of that is the present window's own shortfall, and
the extrapolation from windows that start at 12.6 ns still reads about 0.15 mV above the settled
level at ss_hot, where a faster component has not died out. swing_top moves by 1.6 to 1.8 %,
because the mean of d drifts by several millivolts within 10 ns, so the figure depends on where
the window falls. Only the product of k and the table enters the detector, so that would change
detector_k and not the search.

The shorter run was also tried on the sign-off bench on top of b63022b, with the same cases as
above. Kept and chosen codes, model_best_code and model_s21_db stayed the same in all six. beta
fell by 0.01 at tt and by 0.04 at ss_hot (1.1652, then 1.1228), and env minus hold at a compare
moved by up to 0.11 mV at tt, 0.009 mV at ff_cold, 0.30 mV at ss_hot and 0.34 mV on the samples.
envelope.sp, model_ac.sp and the search together took 4.5 to 5.9 s less.

The deck now runs the 40 ns form. Against the settled level, the extrapolation errs by about
0.15 mV at ss_hot and the 80 ns window by about 0.4 mV, so the shorter run is also the closer one.
A level whose three windows agree within 1 uV is taken as settled, which the one-die tests' small
die needs, and windows that do not approach one level fail the sample. The mc bench on top of
3a8250d (`signoff sim signoff/osarel.toml mc --corner C --samples 0 -j 1`, and `--corner ss_hot
--samples 3 -j 1`) kept model_code, model_best_code and model_s21_db at all four corners (12, 19,
15.344 dB at tt; 18, 29, 16.841 dB at ff_cold; 0, 11, 13.417 dB at ss_hot; 8, 13, 14.954 dB at
ss_cold), and the three samples chose codes 0 to 7 with within_1db 1, as before. detector_k fell
by 1.6 to 1.8 % and detector_beta by 0.01 (tt) to 0.04 (ss_hot). With seven runs on the machine,
a sample took 27.8 to 34.9 s, of which envelope.sp 7.2 to 8.7 s.

The numerics item above is still open, and no setting within 0.1 mV of the configuration's was
found.

## Cost of a sample at the longest search

CPU time of each deck on one thread, with the search at its longest (every code kept). The
envelope deck and model_ac.sp did not change.

| Deck | tt, 9c6a8b2 | tt, b63022b | ss_hot, 9c6a8b2 | ss_hot, b63022b |
|---|---|---|---|---|
| blocks.sp | 6.2 s | 3.7 s | 5.0 s | 3.7 s |
| envelope.sp | 14.1 s | 14.1 s | 13.0 s | 13.0 s |
| model_ac.sp | 0.2 s | 0.2 s | 0.2 s | 0.2 s |
| model_search.sp | 19.2 s | 14.7 s | 19.0 s | 13.9 s |
| Sample | 39.7 s | 32.7 s | 37.2 s | 30.8 s |

A sample at ss_hot thus costs about 31 s at worst, and the 200 samples of mc_cal about
6 200 CPU-seconds. The row's share of the sign-off budget of 10 000 CPU-seconds allows about 7 s
a sample, so the row is still over by a factor of four. The envelope deck and the compares of the
search now take nearly all of a sample's time.

## Integration rule and linear solver of the search

The device evaluations take 92 % of a search's CPU time (16.3 s of 17.8 s in sample 1 at ss_hot),
while factoring and solving the matrix take 0.6 s. We reran the search deck alone in copies of the
200 sample folders and the four nominal model folders of the clean-clone CI run of c15e21d, with
the fitted models of that run, one thread and `rusage all`. A setting's line was placed after the
includes. CPU time is the user and system time of ngspice. Each code is compared with the
model_code of that run.

| Setting | Samples run | Finished | Same code | Total CPU | Mean CPU |
|---|---|---|---|---|---|
| Gear, reltol 1e-4, as used | 23 | 23 | 23 | 319.2 s | 13.88 s |
| `.option klu` | 23 | 23 | 23 | 316.2 s | 13.75 s |
| `.option method=trap`, reltol 1e-4 | 200 | 200 | 197 | 1 992.5 s | 9.96 s |
| the same, on the 23 samples above | 23 | 23 | 23 | 231.2 s | 10.05 s |
| `.option klu method=trap` | 2 | 2 | 2 | 22.2 s | 11.09 s |

The 23 samples are every tenth (10 to 200) and 87, 120 and 144. Gear, KLU and the trapezoidal rule
each kept the codes of the nominal corners (12 at tt, 18 at ff_cold, 0 at ss_hot, 8 at ss_cold).

The trapezoidal rule takes 24 % fewer time points (11 332 against 14 977 on average over the 23
samples) and 28 % less CPU time. It finished every sample, but samples 87, 120 and 144 ended on
codes 7, 5 and 6 in place of 6, 6 and 9. The deck with Gear chose 6, 6 and 9 again in its own
copies, so the moves come from the rule and not from the copies. The search therefore keeps Gear.

The truncation bound was loosened too, with `set xtrtol=14` in place of 7 in copies of the same
folders. The search then took 11.6 s a sample on average, but sample 19 stopped at 0.89 us, five
others (77, 86, 87, 108 and 186) ended on another code, and ff_cold chose code 20 in place of 18,
so the deck keeps xtrtol 7.

KLU gave the same codes and, on the same samples, the same time points and iterations within 0.1 %,
but saved only 1 % of CPU time, which is within the spread between repeats. Its factor time was
larger than that of the default solver (0.62 s against 0.46 s in sample 1). The deck does not set it.

Other work shared the machine during these runs, one process of it pinned to one of the two cores
used here, so single CPU times vary by about 10 %.

## KLU in the block simulations

blocks.sp was rerun with and without `.option klu` in copies of the tt and ss_hot nominal folders
and of samples 1 and 2 of the same run, and the fit was repeated from its outputs. The analysis
spends 2.4 to 3.0 s of its 2.9 to 3.6 s in device evaluation and 0.15 s in factoring and solving,
so KLU cannot save more than a few percent, and the measured times differed only by core-to-core
spread.

The admittances changed by at most 1e-7 of their column's largest value and every printed level by
less than 2e-7 relative, but the weakly determined terms of the stage card (gmb, cgb and the
residual terms rg and rc) moved by up to 16 %. A rerun of the deck as it is also moved those terms
by up to 22 % from the card of the CI run, with the admittances within 3e-9, so those terms do not
repeat within 1e-4 even between runs of one deck. The detector card moved by at most 1.3e-4
(eps_slope at ss_hot). blocks.sp keeps the default solver.

## Shorter envelope run

The envelope run holds each of its two codes for 20 ns at the search's 18 ps step, about 9 s of a
sample's CPU time. With 17 ns a code (34 ns in all, the three settling windows moved with the end
of each code), the fit was rerun on the nominal model folders of the clean-clone CI run of
c15e21d. The model kept its codes at tt, ss_hot and ff_cold, but beta came out at 1.56 at ss_cold
against 1.08 with 20 ns, because env there has not reached the part of its settling that the
windows' extrapolation assumes. The run keeps 20 ns a code.
