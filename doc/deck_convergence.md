# Numerics of the plain decks

The hold, hold search and offset decks drive the core at d with a 2.44 GHz tone and run a
transient with a 25 ps maximum step. The sign-off header sets Gear at reltol 1e-4, and a deck's
own `.option` line comes after the header, so it wins. Every deck was run with its own setting and
at the header's numerics (its option line taken out) at tt and ff_cold, with nominal devices on the
extracted core. A deck's setting passes when every voltage figure that it prints (a name ending in
`_mv` or `_v`) stays within 0.1 mV of the run at the header's numerics. `make convergence_decks`
repeats these runs and the comparison, outside CI.

CPU time is that of the ngspice run alone, on a machine shared with other work, so it varies by a
few percent. The maximum step is never raised, because trapezoidal steps of 25 ps already warp the
carrier's frequency by about 1.2 %.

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

## CPU time of the mismatch and corner runs

The sign-off runs each of these decks through benches/plain.py, on the netlist less its shorted
dummies, with the fingers of each transistor merged at nominal devices. At tt the hold deck then
gave the same figures within 0.0001 mV in 25 s in place of 60 s, and the hold search deck at
ff_cold within 0.0009 mV in 83 s in place of 204 s (both at the trapezoidal rule, reltol 1e-3).
A mismatch sample keeps every finger, and a hold sample took about 48 s in place of 58 s. The
CPU time of every run of a sign-off is in the README's CPU table.
