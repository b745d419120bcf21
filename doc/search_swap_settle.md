# Hold carried up by the swap while env was still kicked

With the comparator's 1.5 ns swap delay, the first extracted cores still kept code 0 at every
corner in the startup bench. The hold search bench (extracted, tt) showed the hold rising by
0.62 mV a code, and in the search trace the hold rose faster than env near the peak.

## Cause

We ran the hold search deck with the comparator's internal nodes saved (extracted, tt, nominal
devices). The latch's reset kicks env up by about 11 mV, and the follower takes 10 to 15 ns to
pull it back. The swap came 1.5 ns after the reset, so the swap network moved an input that sat
at the kicked env level over to hold, and for the switches' overlap it joined env and hold
directly. With the swap held low the hold did not move over eight codes, and with no compares the
swap alone moved it by 0.15 mV a code.

| Swap edge after the end of a compare | Hold change a code (tt, extracted) |
|---|---|
| 1.5 ns (comparator delay only) | +0.62 mV |
| 6.5 ns | +0.28 mV |
| 21.5 ns (one clock cycle later) | +0.15 mV |
| 1.5 ns, tail node clamped to vdd in reset | +0.75 mV |
| 1.5 ns, swap switches a quarter of the size | +0.83 mV |

## Fix

The search logic moves swap one clock cycle after the compare that it follows (SETTLE_A and
SETTLE_B states), so that env and hold have settled when the swap network changes over. A lost
code moves on right after SETTLE_B, since nothing is sampled, and a kept code samples for two
cycles (see the hold settling note). The comparator keeps its swap delay. The hold search bench
(extracted, nominal devices) then gave +0.09 to +0.20 mV a code over the four corners, and
-0.02 to +0.11 mV a code once the comparator's input pair and cross-coupled pairs grew to 8 um.
With swap changing once a code (below) it gives -0.04 to +0.05 mV a code (clean-clone CI run).

## Hold drawn toward env by each swap

The first startup run with the 8 um pairs kept no code at tt. In its trace (search deck saved to
2.2 us, extracted, tt) the hold rose by about 0.5 mV a code while env led it by 3 to 4 mV, which
the hold search bench, with env level with hold, does not show. At each swap the input that sat
at env moves over to hold and brings the charge of its gate and wiring with it, so hold moves
toward env by about the ratio of that capacitance to Chold. The larger gates doubled the share.
swap now changes once a code, on the edge that ends SETTLE_A, and the next code compares in the
other order. The startup bench then kept codes 8, 0, 6 and 13 at tt, ss_hot, ss_cold and ff_cold,
within 0.8 dB of the best code (clean-clone CI run, README).
