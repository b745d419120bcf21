# Verilog-A model

The model in model/osarel.va stands in for the stage, the bank and the detector in the runs that
are too long for transistors: the search of every Monte Carlo sample and the model's own tuning.
The coils stay the generated segment models, so the coupling between the gate and load coils is in
every model run too. The comparator stays transistors, cut from the extracted core, so its offset
in a model run is the sample's own and untrimmed. OpenVAF compiles the file (`make model`) into
build/model/osarel.osdi, which the sign-off configuration loads.

## Stage

osarel_stage is the small-signal stage between the core's ports rf, s, d, out and vdd. All of its
elements are linear, so it needs no bias and its AC response holds at any operating point.

| Element | Between | Parameter |
|---|---|---|
| input capacitor and its bottom plate | rf to g, rf to ground | cin, crf |
| gate bias resistor to the filtered vb | g to ground | rb |
| gate capacitance, with the extra gate-source capacitor | g to s, g to ground | cgs, cgb |
| gate loss | g to s | ggs |
| M1 | x to s | gm v(g, s) - cm dv(g, s)/dt - gmb v(s) + gds v(x, s) |
| M1 gate to drain | g to x | cgd |
| cascode node | x to ground | cx |
| M2 as a current buffer | d to x | -gm2 v(x) + gds2 v(d, x) |
| tank node with every bank switch open, and the output tap | d to ground, d to out, out to ground | cd, gd, cout, co |
| source node | s to ground | cs |
| residual admittance | every pair of rf, s, d, out and vdd | rg_ij + jw rc_ij |

The lumped elements are fitted to the admittance matrix of the extracted core at rf, s, d and out at
1.96, 2.44 and 2.92 GHz, with vdd, vb and the controls held by sources and every bank switch open.
model/fit.py eliminates g and x from the nodal matrix and fits the logarithm of each parameter by
damped least squares, each entry weighted by its own size with a floor at 2 % of the largest. The
lumped elements leave 12 to 14 % of an entry's size at worst (stage_fit_error at the four corners,
nominal devices), most of it in the small reverse entries, and the residual admittance takes what
they leave of the measured matrix, vdd's row and column included, as g + jwc per entry by linear
least squares over the three frequencies. vdd is a port because the supply feed outside the core
(0.5 nH and 0.5 ohm in every bench) works against the core's decoupling and the cascode gate: on the
transistors it moved S21 by 0.06 dB at tt at code 19 and 0.19 dB at ss_cold at code 0 (AC runs
with and without the feed, from the start-up bench's run folders of the clean-clone CI run of e667aa9).
The model's AC deck has the same feed.

## Bank

osarel_bank adds, for each bit whose control is high, the capacitance and loss that the bit adds
at d. Both come from the admittance at d at 2.44 GHz with that bit alone closed, less the
admittance with every bit open. The bench prints how far the sum of the five bits misses all five
closed together (bank_sum_error).

## Detector

osarel_detector works at envelope level. The tank swing of the driven code comes from a table that
the bench makes with the fitted stage and bank and the coils at the tone (an AC run of all 32 codes
with the tone's open-circuit amplitude of a -20 dBm source). The follower's current, averaged over
the carrier, is

    i = itail exp((vq - v(fs)) / nut) I0(k a / nut)

against the tail current itail, so fs sits at vq with no tone and rises with the swing a. The
tail leaves saturation below 50 mV, which holds env near vss while det_en is low. Rf and Cenv
filter fs into env, and the hold follows env plus its signed error through the switch conductance
gsw while smp is high. The error is eps at vq and grows by eps_slope for each volt that env sits
above vq, because the switches' charge grows with the level that they sample.

A linear table overstates how far the swing rises between the codes, because the stage compresses
at the top codes. The bench therefore runs the whole extracted circuit with the tone for 40 ns,
at the code of the smallest linear swing and then at the code of the largest, and refits the
table as alpha (linear swing) ^ beta and the follower's gain k so that the law gives env at both
codes. env is still settling at the end of each 20 ns code, so each level is the one that three
consecutive windows of six carrier periods approach. The table is scaled to the transistors' swing at d at the top code.

| Parameter | Block simulation of the extracted core |
|---|---|
| vq, itail | operating point with the detector tracking and no tone; the tail's current is read in a 0 V source put into its drains |
| nut | the same with vbd raised by 10 mV: the fall of env over the log of the tail's current ratio |
| c1, rf, cenv | AC current into env at 1 MHz and 3 GHz with the follower and tail off |
| chold | AC current into hold at 1 MHz with the switch open |
| gsw | 1 uA pushed into hold with the switch closed |
| eps | hold less env 40 ns after one sample with no tone |
| eps_slope | the same with 90 % of the tail's current pushed into fs, which lifts env by about 80 mV |
| k, alpha, beta | env with the tone in the whole circuit at two codes, with the swing at d at the top code |

The tone run needs the 25 ps step limit of the transistor search. With 40 ps, env at the top code
of ff_cold came out 9 mV lower (939.5 and 930.6 mV, the same deck run both ways), against about
941 mV in the transistor search at that code.

## Runs

The block simulations, the fit and the model runs are made inside each bench, at the bench's corner
and seed, from $SIGNOFF_HEADER and $SIGNOFF_NETLIST. benches/model/run.py writes the extracted core
with env, hold, fs and gf brought out as ports (lna_core_probe) and the comparator cut from it, and
runs four decks in the run folder: blocks.sp (block simulations), model_ac.sp (every code),
envelope.sp (the whole circuit with the tone at two codes) and model_search.sp (the search from
reset with the logic through d_cosim).

| Bench | Figures |
|---|---|
| model | the model's search and gain at its own code, the transistor start-up search and S21 at its own code, and s21_err_db, the model's calibrated S21 less the transistors' |
| mc | one mismatch sample at ss_hot: loss_db, the best code's gain less the searched code's, both from the model, and within_1db |
| model_tuning | the model's gain peak error from 2.44 GHz for the closest code (row model_peak, which the bank_cfix_size fault aims at) |

## Limits of the model

- The stage is linear, so S21 of the model carries no compression. The detector's swing table
  carries it through beta, fitted at two codes.
- The cut comparator draws its mismatch from the sample's seed as a circuit of its own, so it is
  another draw from the same spread as the comparator in the whole core, not the same one.
- The hold error comes from samples with no tone, at two levels. The transistor hold rows measure
  it with the tone.
