# Hold reads low after a kept sample

The hold bench drives the core's tank with a tone, tracks for 180 ns, raises the tone by 1 dB and
closes the hold switch for one 20 ns SAMPLE cycle 100 ns later, as a search does for a kept code.
With the first detector (2 um follower on a 7.7 uA tail, Cenv and Chold of 3 pF, a 3 um pMOS and
1 um nMOS hold switch) the hold ended 7.3 mV below env at typical and 12.7 mV below at ss_hot
(hold bench, schematic). The detector bench, which tracks for the full 400 ns, gave -3.3 mV at
typical. A hold that reads low lets a worse code be kept, so the search can walk past a flat peak.

## Cause

Three time constants were each longer than the 20 ns cycle.

- The follower recharges env and hold with a time constant near (Cenv + Chold) n UT / Itail. With
  the ripple Itail T / Cenv held to 1 mV on Cenv itself, that is at least 2 n UT T / ripple,
  about 29 ns at 2.44 GHz. The 2 um follower ran in strong inversion on the carrier peaks, which
  made it slower still (about 40 ns).
- The hold switch's pMOS had 0.1 to 0.3 V of overdrive at env of 0.6 to 0.8 V, and about 8 kohm
  against the 1.5 pF of Cenv and Chold in series gave 12 ns.
- The pedestal was set by the pMOS channel charge alone, which came out +0.1 mV at typical and
  -1.2 mV at ss_hot.

## Attempts

Each was run on the hold bench (schematic, nominal devices).

| Attempt | Change | Hold error after the 1 dB step |
|---|---|---|
| 1 | follower 10 um or 30 um, Cc 44 fF, same tail | -4.8 and -3.5 mV (tt), env above vdd - 0.2 V at 1.08 V |
| 2 | hold switch closed for 40, 60 or 100 ns | -3.4, -2.2 and -0.9 mV (tt), drifting lower after it opens |
| 3 | tail 38 to 115 uA behind an RC filter, stronger switch, dummies and a kick capacitor | +0.7 to +2.4 mV at tt, ss_hot, ss_cold and ff_cold |

Attempt 2 needs a longer search sequence and still reads low. Attempt 3 is the fix below.

## Fix

- The ripple filter moves off the follower. The follower drives 2.2 pF at its source (fs) with
  a 115 uA tail, 15 copies of the bias mirror's 1 um by 2 um diode, and about 0.9 kohm of rppd
  into Cenv (1.45 pF) filters the 15 to 19 mV of carrier ripple at fs to under 1 mV at env.
- The follower is 36 um wide, so at 3.2 uA/um it stays near weak inversion on the peaks, and Cc
  rises to 75 fF to keep about 60 % of the tank swing at its gate.
- Cenv and Chold are equal at 1.45 pF. The pMOS switch is 24 um and the nMOS 4 um.
- A full-size pMOS dummy takes back the pMOS channel charge at every corner alike, and a small
  capacitor from smp_n onto hold sets the positive error. A half-size pMOS dummy left a spread of
  +2.4 mV (ff_cold) to -0.1 mV (ss_cold) from the channel charge alone.
- The kick capacitor was sized on the drawn core. On the schematic 10 fF gave +0.5 to +2 mV, but
  on the extracted core the same capacitor gave +5 to +7 mV, because its plates and the hold
  wiring couple more there. It is now 1.6 um square.

The search sequence is unchanged. Tracking now settles within 100 ns of det_en rising.

## Status

The extracted core needed two more changes.

- At ss_cold the switches have little overdrive at an env of 0.6 V and 1.08 V supply, and the
  hold was still 0.7 mV short of env when a single 20 ns SAMPLE cycle ended (hold bench,
  extracted, nominal). A twice as wide follower took it to -0.2 mV but loads the coupling
  divider. The search logic now keeps smp high for two cycles on a kept code instead, and a
  lost code skips the sample, so a search that keeps up to ten codes takes no more cycles than
  before (6 for a lost code, 9 for a kept one, against 7 for every code).
- After the coil models were corrected the pedestal came out about 2 mV lower than the runs that
  sized the kick capacitor, and at ss_cold it was negative (-1.06 mV after tracking). The kick
  capacitor is now 1.95 um square.

With both, the hold bench on the extracted core with nominal devices gives +0.18 to +1.85 mV
after tracking and +0.59 to +2.11 mV after the step over the four corners. The mismatch rows run
at tt (README).
