# Noise figure that counted the load's noise

The startup bench and the datasheet's sweep took the noise figure as the total output noise over
the source resistor's part. The total holds the noise of the 50 ohm load as well, which belongs to
the next stage and not to the amplifier. A matched resistive pad, whose noise figure is known,
shows the error plainly (tests/cases/rfmeas_pads.sp in ngspice, flat from 0.1 to 10 GHz):

| Pad | Temperature | Known answer | Load counted | Load left out |
|---|---|---|---|---|
| 3 dB | -20 C | 2.72 dB | 5.58 dB | 2.72 dB |
| 3 dB | 27 C | 3.08 dB | 6.12 dB | 3.08 dB |
| 3 dB | 85 C | 3.48 dB | 6.71 dB | 3.48 dB |
| 10 dB | 27 C | 10.13 dB | 13.15 dB | 10.13 dB |

## Cause

The load sits at the output node, so its noise reaches the output through the same impedance as
the amplifier's own. For a matched pad it adds k T at the output, as much as the source and the
pad together, so the figure reads about 3 dB high. For the amplifier the error is smaller
because the gain lifts the source's part well above the load's, but it is not zero.

## Fix

The decks write the load's own spectrum (onoise_rload) beside the total and the source's part, and
rfmeas.noise_figure subtracts it before dividing by the source's part. The load resistor stays
noisy in every deck, so S-parameters and noise see the same circuit. noise_figure needs the load's
spectrum and fails when it is missing, garbled, or larger than the total.

A pad of loss L at temperature T has F = 1 + (L - 1) T / 290. The tests simulate a 3 dB and a 10 dB
pad at -20, 27 and 85 C and expect that answer within 0.05 dB, which fails if the load is counted
or if the source's part is not rescaled to 290 K.
