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
| as built, pair of 16 um by 1 um | +3.06 mV | +2.84 mV ss_hot, +2.87 mV ss_cold, +3.29 mV ff_cold | kept, see below |

With 6.1 pF on env and hold the follower's tail could no longer recharge them in time at the
slow corners, and a larger hold alone could not be charged through the switch and Rf within
tracking and the two SAMPLE cycles. In the offset bench at ss_cold env still rose by 32 mV in the 25 ns after the hold
was released, and at ss_hot by 28 mV, where the search gives a code 20 ns to settle. A tail four
times as large would need a follower four times as wide, whose gate would take back the slope
that the larger coupling capacitor gave.

The figures of the design as built come from the clean-clone CI run of 12bef03 (README, Results), and the
larger preamplifier pair raised them, since its gates are part of what every swap shares. The row
stays open in signoff/pending. The creep scales
with the lead, and the search now keeps a code when env leads by 0.3 to 1.5 mV, so a code that
is not kept moves hold by at most about 0.08 mV. The start-up search ends within 0.21 dB of the
best code at every corner (Keep level set by the comparator's wiring).

## What would cut it

At tt the hold rose 3.06 mV over eight codes while the lead fell from 5.0 to 1.9 mV, about 11 %
of the lead a code, as if each code shared about 160 fF with the 1.45 pF hold. The row allows
0.5 % a code at a 5 mV lead, which is about 7 fF. The pair's gates alone are well above that, and
halving them cannot close the gap, since the pair's area sets the comparator's offset.

A small follower between the swap network and the preamplifier would leave hold to share only
the swap gates' junctions and the follower's gate, whose source follows it, while the follower's
offset stays inside the swap. Its level shift is the obstacle. env and hold sit near 0.64 V at
ss_cold with a 1.08 V supply, so an nMOS follower would put the pair's gates near 0.15 V, which
needs a pMOS pair and a latch to match, and a pMOS follower would need more than the supply. This
has been worked out on paper only, not drawn or simulated.

