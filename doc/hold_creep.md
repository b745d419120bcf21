# Hold creeping toward env through the swap network

While the search compares codes that it does not keep, hold must stay at the level of the best
code. The hold search bench runs a second case for this: after tracking, a servo sets env 5 mV
above hold, and eight codes of compares follow with swap changing once a code. The row holds the
hold's drift over those eight codes within 0.2 mV.

## Cause

On the design of the clean-clone CI run of 5934825 hold rose by 1.86 mV at tt, 1.79 mV at
ss_cold and 1.75 mV at ff_cold, about 5 % of the lead a code. We split the case on the tt netlist
with 6 pF on env and hold:

| Run | Drift over eight codes |
|---|---|
| compares and swaps | +0.57 mV |
| swaps only, no compares | +0.66 mV |
| compares only, swap held low | -0.12 mV |
| swaps only, the swap gates driven by ideal complementary edges | +0.82 mV |

The drift comes with the swaps, and it is no make-before-break short of the swap gates, since
ideal edges drift as much. Every swap connects hold to the comparator input that was at env.
That node carries its wiring (30 to 38 fF, a third of it coupling to the env and hold tracks),
the swap gates' junctions and the input gates, about 70 fF in all against the 1.45 pF of hold.
Halving the latch's input gates moved the drift only from 1.86 to 1.81 mV, so the wiring and
junctions carry most of it.

## Attempts

| Attempt | Drift (tt) | Other corners | Why not kept |
|---|---|---|---|
| env and hold at 6.1 pF each, Rf at a quarter | +0.57 mV | | the detector slowed, see below |
| the same, with the hold switch four times as wide and the swap gates beside the comparator's inputs | +0.40 mV | +0.41 mV ss_cold, +0.16 mV ff_cold | the detector slowed, see below |
| hold at 12.8 pF, env at 1.45 pF, kick capacitor of 2.9 um (netlist edit of the extracted core) | not run | | hold read 2.5 mV low after tracking at tt and 27 mV at ss_cold |
| comparator with the preamplifier (pair of 8 um by 0.5 um), 1.45 pF | +1.96 mV | +1.98 mV ss_cold | pair too small for the offset row |
| as built, pair of 16 um by 1 um | +3.06 mV | +2.84 to +3.28 mV at the other corners | kept, see below |

With 6.1 pF on env and hold the follower's tail could no longer recharge them in time at the
slow corners, and a larger hold alone could not be charged through the switch and Rf within
tracking and the two SAMPLE cycles. In the offset bench at ss_cold env still rose by 32 mV in the 25 ns after the hold
was released, and at ss_hot by 28 mV, where the search gives a code 20 ns to settle. A tail four
times as large would need a follower four times as wide, whose gate would take back the slope
that the larger coupling capacitor gave.

The figures of the design as built come from its clean-clone CI run (README, Results), and the
larger preamplifier pair raised them, since its gates are part of what every swap shares. The row
stays open in signoff/pending. The creep scales
with the lead, and the search now keeps a code when env leads by 0.3 to 1.5 mV, so a code that
is not kept moves hold by at most about 0.08 mV. The start-up search ends within 0.21 dB of the
best code at every corner (Keep level set by the comparator's wiring).
