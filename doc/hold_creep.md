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
| comparator with the preamplifier, 1.45 pF, as built | +1.96 mV | +1.98 mV ss_cold | kept, see below |

With 6.1 pF on env and hold the follower's tail could no longer recharge them in time at the
slow corners. In the offset bench at ss_cold env still rose by 32 mV in the 25 ns after the hold
was released, and at ss_hot by 28 mV, where the search gives a code 20 ns to settle. A tail four
times as large would need a follower four times as wide, whose gate would take back the slope
that the larger coupling capacitor gave.

The row stays open in signoff/pending with the figure of the design as built. The creep scales
with the lead, and the search now keeps a code when env leads by 0.3 to 1.5 mV, so a code that
is not kept moves hold by at most about 0.08 mV. The start-up search ends within 0.21 dB of the
best code at every corner (Keep level set by the comparator's wiring).
