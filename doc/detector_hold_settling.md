# Hold reads low after a large step

The detector bench at typical (schematic, tt) gives a hold error of +0.12 mV after the 20 tracking
cycles and +1.06 mV at the end of a 4.5 us search-length hold. Both are positive, but the first is
below the +0.5 to +3 mV that the design review asks for. When the tone is raised by 1 dB and the hold is resampled for one 20 ns cycle, the
hold ends 3.3 mV below env. At the largest tone (0.6 V peak at the tank) it ends 0.03 mV below.

## Cause

When the hold switch closes with env 25 mV above hold, the two 3 pF capacitors share their charge
and env drops by about 10 mV. The follower works near weak inversion and conducts only on the
carrier peaks, so it refills env slowly (about 0.1 mV/ns at this level), and one sample cycle
leaves about a third of the step behind.

## Effect and status

During a search the steps between neighbouring codes near the peak are a few mV, so the hold
lags by a fraction of a mV and the search can accept at most a code or so past the peak. The
startup bench at typical lost 0.03 dB. The margin at the other corners and with mismatch is not
known yet. A longer sample for kept codes (two more cycles only when a code is kept)
is the first fix to try if a corner or the Monte Carlo misses the function row.
