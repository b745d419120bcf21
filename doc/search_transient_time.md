# Start-up search too slow for its time-out

The first startup bench at typical did not finish its search transient within the sign-off's
30 minutes. A run of the same deck over the first 885 ns (schematic, tt) needed 170,000 accepted
and 62,000 rejected time points, an average step of 5 ps against the 25 ps maximum. Scaled to the
4.85 us of a whole search, that is about 45 minutes of CPU time.

## Cause

The carrier sets the step. With gear and reltol 1e-4, the truncation error of a 2.44 GHz swing of
0.4 V at the drain holds the step near 5 ps, and a quarter of the steps are rejected. The device
load takes nine tenths of the time, so fewer devices or a faster solver would not help much.

## Fix

The search deck alone switches to the trapezoidal rule with reltol 1e-3 and keeps the 25 ps
maximum step. Over the first 300 ns at typical, the four settings below were run and their
detector levels read at 100, 200 and 300 ns.

| Method | reltol | Accepted points | CPU time | env at 300 ns | Tank swing |
|---|---|---|---|---|---|
| gear | 1e-4 | 58,382 | 171 s | 0.80653 V | 0.7585 V |
| gear | 1e-3 | 24,353 | 62 s | 0.80475 V | 0.7544 V |
| trap | 1e-4 | 40,055 | 108 s | 0.80664 V | 0.7586 V |
| trap | 1e-3 | 16,298 | 43 s | 0.80728 V | 0.7632 V |

The chosen setting moves env by 0.75 mV and the swing by 0.6 % at code 0, while gear at 1e-3
damps the tank. Only code 0 was compared this way. The all-code AC run of the same bench, which
sets the gain lost, does not depend on the setting. The whole search at typical then took 776 s of CPU time and chose code 15,
0.03 dB from the best code (startup, tt, first detector version).
