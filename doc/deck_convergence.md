# Numerics of the plain decks

The hold, hold search and offset decks drive the core at d with a 2.44 GHz tone and run a
transient with a 25 ps maximum step (35 ps in the hold deck). The sign-off header sets Gear at reltol 1e-4, and a deck's
own `.option` line comes after the header, so it wins. Every deck was run with its own setting and
at the header's numerics (its option line taken out) at tt and ff_cold, with nominal devices on the
extracted core. A deck's setting passes when every voltage figure that it prints (a name ending in
`_mv` or `_v`) stays within 0.1 mV of the run at the header's numerics. `make convergence_decks`
repeats these runs and the comparison, outside CI.

CPU time is that of the ngspice run alone, on a machine shared with other work, so it varies by a
few percent, and by up to 10 % when that work is heavy. The trapezoidal rule warps the carrier's
frequency by about (ωh)²/12, which is 1.2 % at a 25 ps step and 3.1 % at 40 ps, so a longer step
detunes the tank and lowers its swing.

## Hold deck

| Setting | Corner | tank_pk_v | env_v | env_step_mv | hold_err_track_mv | hold_err_step_mv | Time points (rejected) | CPU |
|---|---|---|---|---|---|---|---|---|
| gear, reltol 1e-4 (header) | tt | 399.26 mV | 776.68 mV | 17.709 | 1.5432 | 1.9349 | 34 123 (9 109) | 153.0 s |
| trap, reltol 1e-3 (earlier setting) | tt | 404.14 mV | 777.81 mV | 17.727 | 1.5445 | 1.9400 | 12 512 (0) | 59.9 s |
| trap, reltol 1e-4 | tt | 407.19 mV | 779.21 mV | 17.894 | 1.5476 | 1.9518 | 22 749 (5 389) | 111.0 s |
| gear, reltol 3e-4 | tt | 378.08 mV | 769.43 mV | 17.292 | 1.4839 | 1.9191 | 20 742 (4 467) | 106.3 s |
| gear, reltol 1e-4 (header) | ff_cold | 439.26 mV | 910.78 mV | 18.074 | 1.8472 | 2.0917 | 34 165 (9 072) | 155.0 s |
| trap, reltol 1e-3 (earlier setting) | ff_cold | 444.24 mV | 911.84 mV | 18.240 | 1.8543 | 2.1054 | 12 512 (0) | 62.6 s |
| trap, reltol 1e-4 | ff_cold | 445.29 mV | 912.42 mV | 18.276 | 1.8608 | 2.1100 | 22 474 (5 231) | 125.7 s |

The hold errors that the rows judge agree within 0.06 mV for every setting, and within 0.014 mV
for the earlier setting. The absolute levels do not. The earlier setting moved env_v by 1.1 mV,
tank_pk_v by 5 mV and, at ff_cold, env_step_mv by 0.17 mV. The trapezoidal rule at reltol 1e-4
lay further off (env_v 2.5 mV at tt), and Gear at reltol 3e-4 damped the tank by 21 mV. No setting
cheaper than the header's own passed. The deck keeps the trapezoidal rule at reltol 1e-3, because
the Gear rule costs 2.4 times as much over the 34 runs of a sign-off (30 samples and 4 corners),
which the CPU budget does not hold. The rows' own figures pass at this setting, while env_v,
tank_pk_v and env_step_mv stay outside 0.1 mV, and that item is listed in signoff/pending.

With the trapezoidal rule every step is the 25 ps maximum, with no rejected step and 3.1 Newton
iterations a point, so the CPU time follows the stop time. The step's hold and env are now read
over ten carrier periods (4.098 ns) in place of 49, which ends the run at 296.1 ns in place of
312.1 ns. At the earlier setting this moved hold_err_step_mv by 0.019 mV (tt) and 0.002 mV
(ff_cold), env_step_mv by the same, and no other figure, with 11 873 time points in place of
12 512. With the Gear rule and the ten-period window, the deck moved hold_err_step_mv by -0.019 mV (tt) and
+0.004 mV (ff_cold) from the reference, and took 143.0 s and 143.8 s in place of 153.0 s and
155.0 s.

The tracking time, the step time and the sample's timing mirror those of a search code, so they
were kept.

## Hold search deck

| Setting | Corner | hold_err_start_mv | hold_err_end_mv | hold_drift_code_mv | Time points (rejected) | CPU |
|---|---|---|---|---|---|---|
| gear, reltol 1e-4 (header) | tt | 1.5440 | 1.4618 | -0.0103 | 118 418 (29 187) | 568.6 s |
| trap, reltol 1e-3 (earlier setting) | tt | 1.5445 | 1.5312 | -0.0017 | 45 143 (0) | 208.5 s |
| gear, reltol 1e-4 (header) | ff_cold | 1.8472 | 1.3603 | -0.0609 | 125 850 (35 215) | 570.0 s |
| trap, reltol 1e-3 (earlier setting) | ff_cold | 1.8543 | 1.5341 | -0.0400 | 45 143 (0) | 203.9 s |
| trap, reltol 1e-4 (kept) | tt | 1.5470 | 1.4783 | -0.0086 | 79 338 (17 449) | 374.7 s |
| trap, reltol 1e-4 (kept) | ff_cold | 1.8608 | 1.3729 | -0.0610 | 79 252 (17 315) | 363.6 s |

The deck prints only hold errors. The earlier setting kept them within 0.1 mV at tt (0.069 mV at
most), but moved hold_err_end_mv by 0.174 mV at ff_cold, where the error after eight codes is the
row's figure. The trapezoidal rule at reltol 1e-4 stayed within 0.1 mV at both corners
(0.017 mV at most), so the deck now sets it. That costs about 1.7 times the CPU time of the
earlier setting and two thirds of the header's.

The search's own setting, the trapezoidal rule at reltol 1e-3 with an 18 ps step, was also run on
copies of the nominal run folders of the clean-clone CI run of c15e21d (ngspice alone). It gave
1.5521, 1.5145 and -0.0047 at tt and 1.8539, 1.5367 and -0.0397 at ff_cold, in 114 s each. The
error after eight codes at ff_cold still lay 0.176 mV from the reference, as at 25 ps, so the
reltol and not the step moves it, and the deck keeps reltol 1e-4.
At reltol 1e-4 a 40 or 60 ps maximum step gave exactly the figures of 25 ps in the same CPU time
(147 s at tt, 138 s at ff_cold), because the truncation error already holds the step below 25 ps.

## Offset deck

| Setting | Corner | threshold_mv | threshold_swap_mv | offset_mv | Time points (rejected) | CPU |
|---|---|---|---|---|---|---|
| gear, reltol 1e-4 (header) | tt | -3.476 | 4.941 | -4.208 | 19 442 (4 767) | 87.8 s |
| trap, reltol 1e-3 (kept) | tt | -3.454 | 5.035 | -4.245 | 7 565 (0) | 33.3 s |
| gear, reltol 1e-4 (header) | ff_cold | -5.423 | 6.249 | -5.836 | 19 887 (5 088) | 90.4 s |
| trap, reltol 1e-3 (kept) | ff_cold | -5.472 | 6.286 | -5.879 | 7 565 (0) | 33.8 s |

Every threshold stays within 0.1 mV (0.094 mV at most, threshold_swap_mv at tt), because both
thresholds are differences of env and hold taken at the same instant, and the successive
approximation took the same decisions with both settings. The deck keeps the trapezoidal rule
at reltol 1e-3. slope_mv_db and keep_db are not voltages and were not judged. They moved by
0.12 mV/dB and 0.005 dB.

These runs were made on the comparator without its preamplifier and with the deck's earlier
cadence (compares every 16 ns over 180 ns). The deck now compares every 26 ns over 270 ns, so
that each compare follows its swap by about 20 ns as in the search, and it has not been run
against the header's numerics in that form.

## Compression deck

The p1db deck steps the tone by 2 dB every 40 ns over 680 ns at typical and ran at the header's
Gear rule with an 8 ps step, 196 s of CPU time in the clean-clone CI run of cf838e2. Its copy
from the CI run of c15e21d was run with the start-up search's rule and step (trapezoidal, reltol
1e-3, 18 ps), ngspice alone on the run folder's deck and the bench's post script after it:

| Setting | gain_small_db | ip1db_dbm | CPU |
|---|---|---|---|
| Gear, reltol 1e-4, 8 ps (before) | 15.399 | -11.26 | 196 s (CI run of cf838e2) |
| trapezoidal, reltol 1e-3, 18 ps (now) | 15.396 | -11.36 | 95 s |

The input compression point moved by 0.10 dB, a twentieth of the deck's 2 dB power step and far
from the stretch row's -20 dBm, so the deck now takes the search's setting.

## Maximum step

With the trapezoidal rule at reltol 1e-3 every step is the maximum step, so a longer one cuts the
time points and, less steeply, the CPU time, because the Newton iterations per point rise from
3.05 at 25 ps to 3.36 at 40 ps. We ran the hold and offset decks from 25 to 50 ps at tt and
ff_cold with nominal devices, and compared them with the header's numerics at a 25 ps maximum
step. A step that passed was then run on five mismatch samples and compared with the same samples
at 25 ps.

| Hold deck | Corner | tank_pk_v | env_v | env_step_mv | hold_err_track_mv | hold_err_step_mv | Iterations (rejected points) | CPU |
|---|---|---|---|---|---|---|---|---|
| gear, reltol 1e-4, 25 ps (reference) | tt | 399.72 mV | 776.90 mV | 17.873 | 1.5327 | 1.9183 | 100 097 (9 084) | 64.2 s |
| trap, 25 ps (earlier setting) | tt | 404.14 mV | 777.81 mV | 17.746 | 1.5446 | 1.9214 | 36 343 (0) | 23.0 s |
| trap, 30 ps | tt | 400.62 mV | 776.54 mV | 17.581 | 1.5353 | 1.9124 | 31 453 (0) | 19.6 s |
| trap, 35 ps (kept) | tt | 396.10 mV | 774.90 mV | 17.368 | 1.5254 | 1.9030 | 27 896 (0) | 17.0 s |
| trap, 40 ps | tt | 390.25 mV | 772.84 mV | 17.114 | 1.5108 | 1.8901 | 24 973 (0) | 16.1 s |
| trap, 45 ps | tt | 384.29 mV | 770.76 mV | 17.075 | 1.4942 | 1.8733 | 24 027 (394) | 13.6 s |
| trap, 50 ps | tt | 380.60 mV | 769.91 mV | 17.090 | 1.4981 | 1.9341 | 25 288 (1 212) | 15.4 s |
| gear, reltol 1e-4, 25 ps (reference) | ff_cold | 439.79 mV | 910.92 mV | 18.149 | 1.8672 | 2.1011 | 100 480 (9 014) | 63.8 s |
| trap, 25 ps (earlier setting) | ff_cold | 444.24 mV | 911.84 mV | 18.243 | 1.8543 | 2.1039 | 36 566 (0) | 21.2 s |
| trap, 30 ps | ff_cold | 442.95 mV | 911.39 mV | 18.171 | 1.8541 | 2.0963 | 31 920 (0) | 18.1 s |
| trap, 35 ps (kept) | ff_cold | 440.79 mV | 910.63 mV | 18.075 | 1.8510 | 2.0876 | 28 504 (0) | 16.8 s |
| trap, 40 ps | ff_cold | 437.50 mV | 909.48 mV | 17.966 | 1.8365 | 2.0788 | 25 887 (0) | 17.1 s |
| trap, 45 ps | ff_cold | 433.74 mV | 908.29 mV | 18.204 | 1.8977 | 2.0314 | 26 073 (647) | 15.0 s |
| trap, 50 ps | ff_cold | 431.86 mV | 908.18 mV | 17.938 | 2.1929 | 2.0502 | 27 872 (1 611) | 16.5 s |

Up to 40 ps the rows' hold errors stay within 0.031 mV of the reference at tt and ff_cold, and
no step is rejected. At 45 ps the step begins to be rejected and hold_err_step_mv lies 0.070 mV
off at ff_cold, and at 50 ps hold_err_track_mv moved by 0.326 mV. The deck first ran at 40 ps and
now runs at 35 ps, after the runs at ss_cold below. tank_pk_v, env_v and env_step_mv move further
from the reference than at 25 ps (3.6 mV, 2.0 mV and 0.51 mV at tt at 35 ps), so the item on them
stays open.

| Hold, tt sample | hold_err_track_mv change | hold_err_step_mv change | CPU at 40 ps with KLU |
|---|---|---|---|
| 1 | -0.037 | -0.032 | 30.4 s |
| 2 | -0.043 | -0.036 | 33.7 s |
| 3 | -0.038 | -0.031 | 32.5 s |
| 4 | -0.037 | -0.029 | 30.3 s |
| 5 | -0.041 | -0.035 | 31.5 s |

The changes are taken from the same samples at 25 ps. Sample 1 took 50.2 s at 25 ps, and a hold
sample took about 47 s in the sign-off run.

The clean-clone CI run of b461da2, the first at 40 ps, read the tracking error at ss_cold as
+0.089 mV, where the run of c15e21d had read +0.180 mV at 25 ps. ss_cold had not been in the
comparison above, so the hold deck was then run there too (`signoff sim convergence/convergence.toml
BENCH --corner ss_cold`, benches hold_reference, hold_step_25p, hold_step_30p, hold_step_35p and
hold_bench, with the decks of b461da2):

| Hold deck, ss_cold | hold_err_track_mv | hold_err_step_mv |
|---|---|---|
| gear, reltol 1e-4, 25 ps (reference) | 0.1652 | 0.5359 |
| trap, 25 ps | 0.1804 | 0.5390 |
| trap, 30 ps | 0.1558 | 0.5076 |
| trap, 35 ps (kept) | 0.1282 | 0.4719 |
| trap, 40 ps (in CI) | 0.0893 | 0.4266 |

At 40 ps the step error lies 0.109 mV and the tracking error 0.076 mV below the reference, so
that setting misses the 0.1 mV bar at ss_cold. Both errors read low, toward the row's lower limit
of 0. At 35 ps every row figure stays within 0.064 mV of the reference at ss_cold, tt and
ff_cold, so the deck now runs at 35 ps. tank_pk_v, env_v and env_step_mv then lie up to 6.7 mV,
3.1 mV and 0.67 mV from the reference (ss_cold).

| Offset deck | Corner | threshold_mv | threshold_swap_mv | offset_mv | Iterations (rejected points) | CPU |
|---|---|---|---|---|---|---|
| gear, reltol 1e-4, 25 ps (reference) | tt | -3.493 | 4.955 | -4.224 | 59 731 (5 066) | 36.6 s |
| trap, 25 ps (kept) | tt | -3.454 | 5.035 | -4.245 | 23 036 (0) | 16.0 s |
| trap, 30 ps | tt | -3.458 | 4.951 | -4.205 | 20 106 (0) | 12.2 s |
| trap, 35 ps | tt | -3.417 | 4.892 | -4.155 | 17 971 (0) | 11.3 s |
| trap, 40 ps | tt | -3.442 | 4.753 | -4.097 | 16 298 (0) | 10.1 s |
| trap, 50 ps | tt | -3.814 | 4.540 | -4.177 | 15 916 (574) | 10.0 s |
| gear, reltol 1e-4, 25 ps (reference) | ff_cold | -5.378 | 6.356 | -5.867 | 61 872 (5 519) | 37.3 s |
| trap, 25 ps (kept) | ff_cold | -5.472 | 6.286 | -5.879 | 23 174 (0) | 13.8 s |
| trap, 30 ps | ff_cold | -5.430 | 6.294 | -5.862 | 20 059 (0) | 12.9 s |
| trap, 35 ps | ff_cold | -5.395 | 6.285 | -5.840 | 18 035 (0) | 11.3 s |
| trap, 40 ps | ff_cold | -5.377 | 6.240 | -5.808 | 16 476 (0) | 9.8 s |
| trap, 50 ps | ff_cold | -5.464 | 6.632 | -6.048 | 16 838 (724) | 10.9 s |

At nominal devices 30 and 35 ps passed (0.062 and 0.076 mV at most) and 40 ps did not
(threshold_swap_mv 0.202 mV at tt). On the samples neither step held. offset_mv moved as follows
from the same samples at 25 ps:

| Offset sample | 30 ps | 35 ps |
|---|---|---|
| tt 1 | -0.006 | -0.015 |
| tt 2 | +0.041 | +0.092 |
| tt 3 | +0.086 | +0.195 |
| tt 4 | -0.013 | -0.038 |
| tt 5 | +0.057 | +0.129 |
| ss_hot 1 | -0.035 | -0.080 |
| ss_hot 2 | +0.035 | +0.075 |
| ss_hot 3 | +0.080 | +0.179 |
| ss_hot 4 | +0.829 | +0.762 |
| ss_hot 5 | +0.047 | -0.413 |

At ss_hot sample 4 one straight compare lies close enough to the threshold that it took the other
decision at 30 ps, and the straight threshold moved by 1.7 mV. The offset deck keeps 25 ps.

## Sparse solver

Factoring and solving the matrix take about 5 % of a run, and device evaluation takes 90 %. With
`klu` on the option line the hold and offset decks gave bit-identical figures at every run tried
(hold tt sample 1 at 25 and 40 ps, offset tt sample 1 and ss_hot sample 1). The CPU saved lies
within the spread of the shared machine.

| Run | Sparse 1.3 | KLU |
|---|---|---|
| hold, tt sample 1, 25 ps, one after the other | 50.2 s | 43.3 s |
| hold, tt sample 1, 40 ps, side by side | 32.3 s | 30.3 s |
| offset, tt sample 1, one after the other | 32.3 s | 29.6 s |
| offset, tt sample 1, side by side | 32.9 s | 33.2 s |
| offset, tt sample 1, side by side | 35.9 s | 39.4 s |
| hold search, ff_cold, one after the other | 142.7 s | 149.7 s |

Both decks carry `klu`. The hold search deck gave the same figures with it at tt and ff_cold, but
no saving, so it was left as it was. Saving only the vectors that a deck reads cut the memory of
an offset sample from 105 MB to 43 MB with the same figures, but its CPU time fell in one run
side by side and rose in the other, so it was not taken up. Looser Newton tolerances (vntol 1e-4,
abstol 1e-9, reltol 2e-3) cut the iterations by less than 4 % and were not taken up either.

## Runs

The runs used the decks and scripts of ae33ba5, with the bench entries of 201335f and 25a5109
for the other settings, and were started as
`signoff sim convergence/convergence.toml BENCH --corner CORNER -j 1 --out FOLDER`, where BENCH
is hold_reference, hold_bench, hold_trap_1e4, hold_gear_3e4, hold_search_reference,
hold_search_bench, hold_search_trap_1e4, offset_reference or offset_bench. The ten-period read
window was run as hold_bench in a copy of that tree with only the window changed. The hold deck's
runs at the Gear rule with that window are hold_bench runs of the deck as committed in ad36578.
These runs included the whole extracted netlist. convergence/plain.py now includes the trimmed
netlist that the sign-off's runs use, and those runs were not repeated with it.

The runs of the sections Maximum step and Sparse solver used the trimmed netlist. The reference,
the hold deck at 40 ps and the offset deck at 25 ps, at nominal devices, were run again as
hold_reference, hold_bench, offset_reference and offset_bench of 3a43090 (the hold deck at 40 ps
with KLU, the offset deck with KLU), started as above, and printed the tables' figures exactly.
Every other row, and every CPU time in those tables, comes from runs of the run.sp files of the
clean-clone sign-off run of c15e21d (the nominal hold and hold search folders at tt and ff_cold,
and samples 1 to 5 of hold at tt and of offset at tt and ss_hot), with the option line or the
maximum step of the tran line changed, started as `taskset -c 2 ngspice -b run.sp` with the
project's init folder. The sign-off runs the offset deck only on samples, so at nominal devices it
took the header and netlist of the nominal hold folders. The entries hold_step_25p,
hold_step_45p, hold_step_50p, offset_step_30p and offset_step_35p repeat the other steps at
nominal devices, and were not run in that form.

## CPU time of the mismatch and corner runs

The sign-off runs each of these decks through benches/plain.py, on the netlist less its shorted
dummies, with the fingers of each transistor merged at nominal devices. At tt the hold deck then
gave the same figures within 0.0001 mV in 25 s in place of 60 s, and the hold search deck at
ff_cold within 0.0009 mV in 83 s in place of 204 s (both at the trapezoidal rule, reltol 1e-3).
A mismatch sample kept every finger, and a hold sample took about 48 s in place of 58 s, and
30 to 34 s at 40 ps with KLU (five samples at tt, Maximum step). With the stage's and bank's
fingers merged in the samples as well (Stage and bank fingers in the hold and offset samples), a
hold sample took 18.6 s at 40 ps and an offset sample 18.3 s in the clean-clone CI run of b461da2,
and 21.1 s at 35 ps and 17.8 s in that of 5934825, whose CPU table is in the README.
