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
