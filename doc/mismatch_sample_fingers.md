# Stage and bank fingers in the hold and offset samples

A mismatch sample of the hold and offset benches kept every finger of the extracted core, because
the kit draws mismatch per instance. The stage and the bank then took 152 of the core's 272
transistors, and a sample cost about 47 s (hold) and 30 s (offset) of CPU time, 3 253 s over the
90 samples of a sign-off run.

Both decks hold the stage off and drive d from a tone, and the bank sits at one code. The stage's
and bank's fingers are now merged in these samples as at nominal devices (benches/plain.py
`--sampled-merge xstage_ xbank_`), while the detector, the comparator and the mirror keep every
finger. A merged device draws its threshold and mobility spread scaled by m, as its fingers
would, but one finger's width and length spread, which over-states those devices' spread.

## Check

The kit draws in netlist order, so merging also hands different draws to the devices that
follow. To compare one die, sample 1 at tt of the clean-clone CI run of c15e21d was rerun with
the stage's and bank's transistors moved to the end of lna_core, every finger against merged
(ngspice alone on the run folder's deck):

| Bench | Figure | Every finger | Merged |
|---|---|---|---|
| offset | offset_mv | -6.216 | -6.217 |
| offset | threshold_swap_mv | 6.455 | 6.456 |
| hold | hold_err_track_mv | 1.5969 | 1.5971 |
| hold | hold_err_step_mv | 1.9688 | 1.9690 |
| hold | env_v | 780.910 mV | 780.930 mV |

In the core's own order the same sample gave an offset of 0.735 mV. The stage and bank come first
there, so the comparator took other draws, and the figures follow the detector's and comparator's
devices alone.

Thirty samples at tt with the merge (`signoff sim signoff/osarel.toml offset --corner tt
--samples 30` and the same for hold, with the benches of 5dd52b4) gave an offset sigma of 1.98 mV, where the 30
samples of the CI run of c15e21d gave 2.53 mV. The two sets hold different dies, and a sigma from
30 samples carries about 13 % of its own value in sampling error. The hold errors spanned 1.43 to
1.74 mV (tracking) and 1.80 to 2.13 mV (step), against 1.40 to 1.75 mV and 1.77 to 2.13 mV. A
sample took about 18 s (offset) and 28 s (hold).
