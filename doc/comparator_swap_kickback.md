# Hold pumped up by the comparator's swap edges

The hold search bench runs eight codes of the search sequence with no code kept, and reads the
signed hold error before and after. With the 1.45 pF hold of the new detector and a comparator
input pair of 8 um2, the hold rose by 3.7 mV a code at ff_cold (schematic), and a start-up search
on the first extracted core kept code 0 at tt, 1.36 dB from the best code, while env led hold by
2 to 4 mV for most of the search.

## Cause

Each compare pulls about 40 mV of charge off the node on each input of the StrongARM while it
evaluates (the input pair's channel charge), and gives it back when the latch resets. The logic
changes swap on the same clock edge on which cmp_en falls. The swap network then moved each input
to the other node before the reset kick arrived, so hold lost the evaluation kick of one compare
and received the reset kick of the other. With swap held low, or with no compares, the hold
moved by only -0.1 mV a code.

## Fix

The comparator delays swap by about 1.5 ns (20 kohm of rppd into 75 fF) ahead of its swap
inverters, so every reset kick returns to the node that gave up the evaluation kick. The search
sequence is unchanged. The hold search bench (schematic, nominal devices) then gives these
changes of the hold error per code.

| Input pair | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 2 um2, with the delay | | | | +0.02 mV |
| 4 um2, with the delay | +0.12 mV | +0.08 mV | +0.05 mV | +0.19 mV |
| 8 um2, with the delay | | | | +0.72 mV |
| 8 um2, no delay | | | | +3.7 mV |

The larger input pair that the offset budget wants raises the kick in proportion to its gate
area. The 4 um2 pair is the compromise, and its hold still rises by up to 0.19 mV a code, which
takes the error after eight codes to 3.5 mV at ff_cold (hold_search row).

## Later

On the extracted core the delay was not enough, because the reset also kicks env, which takes
10 to 15 ns to settle. The search logic now moves swap a whole cycle after each compare (see the
note on the swap timing), and with that the input pair could grow to 8 um2 for the offset
budget. The hold search bench on the extracted core then gives -0.04 to +0.05 mV a code, with
swap changing once a code (clean-clone CI run).
