# Hold reads low after a kept sample

The hold bench drives the core's tank with a tone, tracks for 180 ns, raises the tone by 1 dB
and closes the hold switch for one 20 ns SAMPLE cycle 100 ns later, as a search does for a kept
code. At typical (schematic, tt) env rises by 23 mV and the hold ends 7.3 mV below env. At ss_hot
the hold ends 12.7 mV below. The detector bench, which tracks for the full 400 ns from the
disabled state, gave -3.3 mV at typical with its own tank and -4.7 mV at ss_hot. A hold that reads
low lets a worse code be kept, so the search can walk past a flat peak.

## Cause

When the switch closes, env and hold share their charge and env drops by half the step. The
follower then recharges both capacitors. Near its final level the follower's current rises only
exponentially with the deficit, so the recharge has a time constant of

    tau = (Cenv + Chold) * n * UT / Itail

With Chold at least Cenv and the carrier ripple, Itail * T / Cenv, held to 1 mV, this is at least
2 * n * UT * T / ripple, about 29 ns at 2.44 GHz. One 20 ns cycle leaves about half of the
deficit, and env also keeps rising after the switch opens. The follower's own tracking settles with
the same time constant, which is why 180 ns of tracking leaves env still rising by about 0.1 mV/ns
at typical.

## Attempts

Each was run on the hold bench at typical (schematic, tt, nominal devices).

| Attempt | Change | Hold error after the 1 dB step |
|---|---|---|
| 1 | follower 10 um (2 fingers), Cc 44 fF | -4.8 mV, env 0.92 V, ripple 1.4 mV |
| 1 | follower 30 um (6 fingers), Cc 44 fF | -3.5 mV, env 0.92 V, ripple 2.4 mV |
| 2 | hold switch closed for 40 ns | -3.4 mV, 20 ns after it opens |
| 2 | hold switch closed for 60 ns | -2.2 mV |
| 2 | hold switch closed for 100 ns | -0.9 mV, -1.9 mV 60 ns later |
| 3 | the bound above | no single-cycle sample reaches a positive error within the ripple budget and Chold at least Cenv |

A wider follower settles the tracking (the error after tracking moves from -2.2 mV to +0.1 to
+0.6 mV) but lifts env above the plan's vdd - 0.2 V at 1.08 V and raises the ripple, and it
does not shorten the recharge, whose time constant is already near the weak-inversion limit.
A longer sample helps only slowly, because env itself is still settling.

## Status

The hold_step row (hold bench, 30 fixed-seed samples at tt, ss_hot and ff_cold) stays on the
pending list. The fix needs a change of the plan, for example a hold written by a buffer that does
not load env, or a SAMPLE of several cycles together with a small, controlled positive pedestal.
Both change the search sequence and the detector, and need the plan's review first. The startup
bench, which runs the real search, still meets the function row at every corner.
