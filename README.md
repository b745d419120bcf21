# Osarel

Osarel is a 2.44 GHz low-noise amplifier for the radio of a sensor-hub chip on IHP SG13G2. It is a
cascode common-source stage with inductive source degeneration and a tuned load. At power-up it
searches the 32 codes of a 5-bit cap_cmim bank on its load for the highest output level and keeps
the best that it can tell apart. At every sign-off corner of process, 1.08 to 1.32 V and -20 to
85 C, the chosen code's gain at 2.44 GHz then lies within 0.25 dB of the best code's (Results).

The gate, source and load coils sit outside the core. tools/coilgen.py builds each of them segment
by segment from its geometry and the kit's metal stack (partial self and mutual inductance of every
straight segment, skin-effect resistance, oxide and substrate branches), and the couplings of the
gate and source coils to the load coil follow from where the coils are placed. Every simulation of
the amplifier carries those couplings.

## Block diagram

```
              Lg                 Ld (to vdd)
 rfin ─┬────/\/\/──┬──────────────/\/\/──┬───────────── d ──┬── Cout ── rfout
       │ ESD       │                     │                   │
  (to vdd, vss)    │                     │                   │
             ┌─────┴─────────────────────┴──┐          ┌────┴─────┐
             │ lna_stage                    │          │ cap_bank │ 5 bits, b0..b4
             │ M1 common source, M2 cascode │          └──────────┘
             └─────┬────────────────────────┘                │
                   │ s                              ┌─────────┴──────────┐
                   Ls (to vss)                      │ env_detector       │ env, hold
                                                    └─────────┬──────────┘
 iref ── bias_mirror ── vb, vbd                     ┌─────────┴──────────┐
                                                    │ strongarm          │── q
                                                    └────────────────────┘
                     q ── osarel_logic (SystemVerilog, 50 MHz) ── b0..b4, det_en, smp, swap, cmp_en
```

| Block | File | Function |
|---|---|---|
| lna_stage | blocks/lna_stage.sp | cascode stage, input match, output tap and supply decoupling |
| cap_bank | blocks/cap_bank.sp | 5-bit binary-weighted cap_cmim bank with sg13_lv nMOS switches |
| bias_mirror | blocks/bias_mirror.sp | stage diode and filter from the 100 uA reference, and a mirror of the detector tail's own length |
| env_detector | blocks/env_detector.sp | source-follower peak detector behind an RC ripple filter, with a switched hold capacitor |
| strongarm | blocks/strongarm.sp | StrongARM comparator behind a delayed input swap network and a resistor-loaded preamplifier |
| lna_core | blocks/lna_core.sp | the drawn core (the four blocks above), laid out by tools/draw_core.py |
| osarel | blocks/osarel.sp | core, bias mirror, the coils and the RF pin's ESD diodes |
| osarel_logic | rtl/osarel_logic.sv | the search logic as hardened: reset synchroniser and peak_search |
| peak_search | rtl/peak_search.sv | the search sequence |
| coils | coils/coils.toml | coil geometry and placement for tools/coilgen.py |

## Search sequence

On the third clock edge after rst_n rises, det_en and smp rise together and the detector tracks
code 0 for 20 cycles, so the hold starts from a real level. Each later code then runs through these
20 ns cycles:

| Cycle | Action |
|---|---|
| SET | the new code settles in the tank and the detector |
| COMPARE_A | cmp_en high, env against hold |
| SETTLE_A | cmp_en low, env and hold recover from the latch's kick |
| SWAP | swap changes |
| COMPARE_B | cmp_en high, with the inputs the other way round |
| SETTLE_B | the code is kept when both compares say that env is above hold |
| SAMPLE (2 cycles) | kept code only: smp high, the hold takes env |
| RELEASE | kept code only: smp low, one edge before the code moves |

swap changes once a code, so odd codes compare straight first and even codes swapped first. A
lost code takes 6 cycles and a kept one 9. After code 31 the best code is applied, det_en falls
and done rises. A search takes 207 cycles (4.14 us) when no code is kept and 300 cycles (6.0 us)
when every code is.

## Search logic

osarel_logic is the logic that the flow hardens and that the startup bench simulates through
d_cosim (rtl/peak_search_cosim.sv wraps it). It holds peak_search and a reset synchroniser.

| Port | Direction | Function |
|---|---|---|
| clk | in | 50 MHz clock |
| rst_n | in | reset, active low, asynchronous to clk |
| q | in | comparator decision |
| code[4:0] | out | bank code, b0 to b4 |
| det_en | out | detector enable |
| smp | out | hold sample |
| swap | out | comparator input swap |
| cmp_en | out | comparator fire |
| done | out | search finished, best code applied |

rst_n comes from outside the IP, so it passes through two flops with asynchronous clear
(rtl/reset_synchroniser.sv). Reset is asserted at once and released on the second clock edge after
rst_n rises, and the search takes its first step on the third. q needs no synchroniser, because
the logic fires the comparator with cmp_en and reads q one whole cycle later, when it has settled.

The logic bench (`python3 benches/logic/run.py`) runs three Icarus testbenches and adds up their
figures. The self-checking bench of peak_search counts failures, its reset bench counts unknown
outputs, and the reset bench of osarel_logic counts both: unknown outputs after reset, and failed
checks that the reset is asserted between edges and released on the synchroniser's edges.

### Flow

flow/run.py takes osarel_logic through the stock OpenROAD flow (OpenROAD-flow-scripts in
$FLOW_HOME, platform ihp-sg13g2) with flow/config.mk and flow/constraint.sdc, and then reads the
routed design with OpenROAD at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners,
with the flow's extracted parasitics and a derate of 0.95 early and 1.05 late. It prints the worst
setup and hold slack over both corners and the detailed router's count of violations left. Under
`signoff run` it is the bench flow and works in $SIGNOFF_DIR. Outside sign-off, `make flow` runs it
into build/flow, or `python3 flow/run.py FOLDER` into any folder outside the source tree.

The clock is 20 ns. Every clocked port leaves a fifth of the period (4 ns) outside the logic, for
the comparator behind q and for the 1 kohm lines that the outputs drive into the core. rst_n is
bounded by one period and has no hold check. The flow settings follow the platform's known traps:

- both corners are repaired (CORNERS = slow fast), with a hold margin of 0.1 ns
- clock tree leaves of at most 8 sinks and a buffer every 100 um, for the fanout limit of 8
- timing repair after the tree in flow/post_cts.tcl, on the constraints read again
- routing tracks on the cells' grid (0.48 um across, 0.42 um up) on Metal1 to Metal5, and a global
  routing layer adjustment of 0.3
- fill cells without decaps, placed before detailed routing
- a core at 55 % utilisation

The flow bench run `signoff sim signoff/osarel.toml flow --corner tt --out build/signoff/flow_try`
gave these figures, and a run of `make flow` gave the same.

| Figure | Result | Limit |
|---|---|---|
| setup slack (slow corner) | 14.989 ns | at least 0 |
| hold slack (fast corner) | 0.122 ns | at least 0 |
| violations after detailed routing | 0 | 0 |
| die | 105.1 by 105.1 um | |
| cells, fill aside | 173 (34 flops) | |
| cell area | 2 996 um2, 63 % of the core | |
| CPU time | 70 s, OpenROAD on two threads | |

The flow's GDS is written but not judged here, since the specification's rows for the logic are
its timing and the router's count, and the flow's own `make lvs` fails as installed.

## Model

model/osarel.va holds the stage, the bank and the detector in Verilog-A, compiled by OpenVAF
(`make model`, part of `make all`). Each model bench fits it inside its own run, at its corner and seed,
from block simulations of the extracted core: admittances at the core's ports with vdd among them,
each bank bit alone, the detector's operating points, capacitances and hold error, and env with the
tone in the whole circuit at two codes. The model then runs the start-up search with the transistor
comparator cut from the extracted core and the logic through d_cosim, with a time step that follows
the logic, not the carrier. doc/verilog_a_model.md gives its equations and each fit.

Every deck of a sample reads the sign-off netlist less its shorted dummies, with the core placed
before the bias mirror, because the kit draws mismatch per device in netlist order and a sample
must be one die. The mc bench prints vq of the envelope deck less that of the block simulations
(detector_vq_offset_mv), a level of each corner that stays put from sample to sample
(doc/model_search_speed.md).

| Bench | What it runs | Figures |
|---|---|---|
| model | the model's search, and the transistor start-up search at the same corner | s21_err_db: the model's S21 at its own code less the transistors' at theirs |
| mc | one mismatch sample (signoff runs 200 at ss_hot and 50 at ff_cold) | within_1db and loss_db, the model's best gain less its searched code's, and the count of codes that the model's search kept (kept_count) |
| model_tuning | the model's AC over every code | model_peak_err_pct (row model_peak), which the bank_cfix_size fault moves |

The planted circuit faults are mirror_diode_width (the stage's bias diode drawn at a tenth, which
the power row catches) and bank_cfix_size (the bank's fixed capacitor drawn at twice its side,
which the model's peak row catches). Both patch the layout script with the schematic, because the
benches take both cells from their extracted layouts.

## Results

Every figure below comes from the clean-clone CI run of commit 7815735, "Envelope windows whose
steps stay below 0.05 mV count as settled" (`.ci/run`, whole, empty HOME, under `taskset -c 0-5`),
unless its line names another run. Both sign-off configurations take lna_core and bias_mirror
from their extracted layouts (transistors, kit passives, the layouts' wiring capacitance) with the
generated coil models and the kit's ESD diodes on rfin. The sign-off report of signoff/osarel.toml
labels its rows "configured", for the extracted netlists that its [[cell]] entries name, and
signoff/core.toml, which holds the drawn core alone, labels its row "layout". signoff/core.toml
ended SIGNOFF PASS. signoff/osarel.toml ended SIGNOFF OPEN, because two of its own rows fail and
stand in signoff/pending: hold_creep (Hold creeping toward env through the swap network) and
cal_peak (Chosen code's gain peak off centre). Every row of the specification passed.
signoff/pending, which CI prints, also holds the project's own numerics items and the CPU budget.

| Row | Limit | Worst figure | Run |
|---|---|---|---|
| S21 at 2.44 GHz, calibrated code | at least 10 dB | 14.58 dB | startup, ss_hot |
| NF at 2.44 GHz, calibrated code | at most 5 dB (stretch 3.5 dB at tt) | 2.34 dB (1.80 dB at tt) | startup, ss_hot |
| S11, 2.40 to 2.48 GHz | at most -7 dB | -11.70 dB | startup, ff_cold |
| Peak distance from 2.44 GHz, best code | at most 1 % | 0.28 % | tuning, ss_hot |
| Rollett K, 0.1 to 10 GHz, all codes | above 1 | 1.63 | tuning, ff_cold |
| Best code, 3 codes inside the range | 3 to 28 | 8 to 25 | tuning, ss_hot and ff_cold |
| Power, detector off | at most 11 mW | 4.35 mW | power, tt |
| Gain lost by the chosen code | at most 1 dB | 0.21 dB | startup, ss_hot |
| Input P1dB (stretch) | at least -20 dBm | -11.61 dBm | p1db, tt |
| Model's calibrated S21 less the transistors', each at its own search's code | -0.5 to 0.5 dB | +0.25 dB | model, ss_hot |
| Share of samples whose model search ends within 1 dB of the model's best code | at least 0.95 | 1.0: 200 of 200 (loss 0.12 dB on average, 0.21 dB at most) | mc, 200 samples at ss_hot |
| Model's gain peak from 2.44 GHz, closest code | at most 1 % | 0.12 % | model_tuning, ss_cold |
| Logic bench and reset test | no error | 0 errors | logic |
| Setup slack, slow corner | at least 0 | 14.989 ns | flow |
| Hold slack, fast corner | at least 0 | 0.122 ns | flow |
| Violations after detailed routing | 0 | 0 | flow |

The project's own rows:

| Row | Limit | Worst figure | Run |
|---|---|---|---|
| s11_margin, worst S11 from 2.40 to 2.48 GHz | at most -10 dB at every corner | -11.70 dB | startup, ff_cold |
| s21_tt, S21 at 2.44 GHz, calibrated code | at least 16 dB at tt | 16.37 dB | startup, tt |
| nf_tt, NF at 2.44 GHz, calibrated code | at most 2.0 dB at tt | 1.80 dB | startup, tt |
| power_tt, detector off | at most 4.5 mW at tt | 4.35 mW | power, tt |
| search_loss, gain lost by the chosen code | at most 0.25 dB at every corner | 0.211 dB | startup, ss_hot |
| cal_peak, chosen code's gain peak from 2.44 GHz | -1 to 1 % at every corner | +3.05 %, open | startup, ss_hot |
| mc_ff, share of samples within 1 dB of the model's best code | at least 0.95 | 1.0: 50 of 50 | mc, 50 samples at ff_cold |
| mc_ff_loss, mean gain lost | at most 0.3 dB | 0.116 dB (0.46 dB at most) | mc, 50 samples at ff_cold |
| hold_creep, hold's drift over eight codes with env 5 mV above hold | -0.2 to 0.2 mV | +3.29 mV, open | hold_search, ff_cold |

| Corner | Code (best) | Kept codes | S21 | NF | Worst S11 | Gain lost | Chosen code's peak distance | Best code's peak distance | Least K |
|---|---|---|---|---|---|---|---|---|---|
| tt | 11 (15) | 3 6 11 | 16.37 dB | 1.80 dB | -12.86 dB | 0.080 dB | +1.33 % | 0.10 % | 2.09 |
| ss_hot | 0 (7) | none | 14.58 dB | 2.34 dB | -13.50 dB | 0.211 dB | +3.05 % | 0.28 % | 2.62 |
| ss_cold | 7 (11) | 3 7 | 15.95 dB | 1.58 dB | -13.83 dB | 0.047 dB | +1.05 % | 0.05 % | 2.37 |
| ff_cold | 21 (27) | 2 4 6 8 10 13 16 21 | 18.14 dB | 1.34 dB | -11.70 dB | 0.082 dB | +1.21 % | 0.004 % | 1.63 |

"Code (best)" is the searched code and, in brackets, the code of highest S21 at 2.44 GHz in the
startup bench's sweep of all codes. The chosen code's peak distance is printed by the startup
bench and judged by cal_peak. The best code's peak distance is that of the tuning bench, whose
best code is the one with its gain peak closest to 2.44 GHz. With the input matched through the
ESD diodes, the two best codes lie within 2 codes of each other, where the unmatched input had put
them 5 to 7 codes apart (clean-clone CI run of 12bef03). The search ends 0.05 to 0.21 dB below the best code, but the
gain curve over the codes is flat at its top, so the chosen code's peak lies 1 to 3 % above
2.44 GHz, and at ss_hot no code was kept (Chosen code's gain peak off centre).

tools/fixed_code.py reads the same all-codes sweeps and compares the search with every single
fixed code:

| Corner | Chosen code | Loss | Best code | Loss of fixed code 17 |
|---|---|---|---|---|
| tt | 11 | 0.080 dB | 15 | 0.023 dB |
| ss_hot | 0 | 0.211 dB | 7 | 0.245 dB |
| ss_cold | 7 | 0.047 dB | 11 | 0.147 dB |
| ff_cold | 21 | 0.082 dB | 27 | 0.257 dB |

The worst loss over the four corners is 0.211 dB for the search and 0.257 dB for code 17, the
best single fixed code. The plot marks each corner's chosen and best codes in its legend:

![gain_codes](doc/datasheet/gain_codes.png)

The model against the transistors, each corner with nominal devices (model bench; the model's
code from its own search, the transistors' from the transistor start-up search of the same run):

| Corner | Model code, S21 | Transistor code, S21 | Difference | Model's peak distance |
|---|---|---|---|---|
| tt | 10, 16.406 dB | 11, 16.371 dB | +0.04 dB | 0.04 % |
| ss_hot | 4, 14.837 dB | 0, 14.583 dB | +0.25 dB | 0.06 % |
| ss_cold | 9, 16.053 dB | 7, 15.950 dB | +0.10 dB | 0.12 % |
| ff_cold | 19, 18.113 dB | 21, 18.143 dB | -0.03 dB | 0.06 % |

The model's search ends 1 to 4 codes from the transistors' at every corner, and its S21 lies
-0.03 to +0.25 dB from theirs. Of the 200 samples at ss_hot, 89 kept no code and ended on
code 0, and no sample lost more than 0.21 dB. Every sample at ff_cold kept 3 to 9 codes.

The detector and mismatch rows, on the extracted core:

| Row | Figure | Limit | Run |
|---|---|---|---|
| hold error after tracking, nominal | +1.00 to +2.55 mV | 0.5 to 3 mV | hold, four corners |
| hold error after a 1 dB step, nominal | +1.41 to +2.88 mV | 0.5 to 3 mV | hold, four corners |
| hold error after tracking | +2.04 to +2.40 mV (tt), +0.89 to +1.16 mV (ss_cold) | 0.5 to 3 mV | hold, 30 samples at each |
| hold error after a 1 dB step | +2.44 to +2.78 mV (tt), +1.29 to +1.58 mV (ss_cold) | 0.5 to 3 mV | hold, 30 samples at each |
| comparator offset, sigma | 1.77 mV (tt), 2.00 mV (ss_hot) | at most 4 mV | offset, 30 samples each |
| hold error after eight codes, nominal | +0.55 to +1.08 mV | 0.5 to 3 mV | hold_search, four corners |
| hold's drift over eight codes, env 5 mV above hold | +2.84 to +3.29 mV | -0.2 to 0.2 mV, open | hold_search, four corners |

The hold's kick capacitor grew from 2.05 to 2.1 um with this design, since the hold error after
eight codes at ss_cold had fallen to +0.47 mV (`signoff sim signoff/osarel.toml hold_search`,
ss_cold). The keep level, the larger of the two thresholds that a keep must pass, averaged
1.23 mV at tt (4.18 mV at most) and 1.82 mV at ss_hot (4.26 mV at most) over the offset samples.
The offset samples are other dies than those of the run of 12bef03, because the kit draws
mismatch per device in netlist order and the stage lost its resistor, and a sigma from 30 samples
carries about 13 % of its own value in sampling error. The detector loads the tank by at most
0.088 % of frequency (tuning, ff_cold, detector_shift_pct), 0.40 of the least bank step, 0.218 %
between codes 30 and 31 at ff_cold.

In the hold and offset samples the stage's and bank's fingers are merged, while the detector, the
comparator and the mirror keep every finger (Stage and bank fingers in the hold and offset
samples).

The coil tool gives these figures at 2.44 GHz:

| Coil | L (tt) | Q (tt) | Q (ss_hot) |
|---|---|---|---|
| Lg | 9.56 nH | 9.9 | 8.5 |
| Ls | 0.55 nH | 11.5 | 9.3 |
| Ld | 2.81 nH | 15.2 | 12.6 |

The couplings are k(Lg, Ld) = -0.0012, k(Ls, Ld) = -0.0013 and k(Lg, Ls) = -0.022 (`make coils`).
Lg keeps its six turns at 294 um outside, and Ls is one turn of 300 um whose top edge lies 83 um
below Lg.

## Layout

tools/draw_core.py draws lna_core and bias_mirror (`make layout`, part of `make all`) into
build/gds/lna_core.gds and build/gds/bias_mirror.gds.
It builds each kit PCell through the klayout module of $PYTHON_EXE, places the devices in rows with
gdstk, and routes every pin on a Metal2 stub to a Metal3 track in the channel above its row. Nets
that span rows join through Metal4 spines on the left. The RF nets, the bank's switch nodes and
the compared levels keep 2 um to their neighbours, and the compared levels (env, hold, the
comparator inputs and the preamplifier's drains) take the far tracks of each channel and the
outermost spines, away from the comparator clock. They lie in mirror order (env, ina, ina_g,
inb_g, inb, hold), and both tracks of each pair run over the span of both, so that each side sees
the same wiring. Beyond the short tracks that collect their device pins, the RF nets run on
TopMetal2. The tank node d has bars over the rows and a trunk beside them, s runs in a line from
Cex to a strap over the source track of M1, and rf and out end on landings at the Cin and Cout
plates. A vss return runs 4 um to the left of every one of these lines and landings (above each
bar) and is stacked down onto the vss tracks or the vss spine. Every device size sits in one table
at the top of the script and matches the block files.

| Port | Metal | Place |
|---|---|---|
| d | TopMetal2 | top end of the trunk |
| s | TopMetal2 | landing at the upper left corner of Cex |
| rf | TopMetal2 | landing on the top plate of Cin |
| out | TopMetal2 | landing below the right end of Cout |

The cap_bank units form one 6 by 10 array whose outer ring is dummy units, with each bit's units
spread symmetrically over the inner 4 by 8. The comparator's input pair and the preamplifier's
pair are each drawn as halves in the order A B B A between two dummies, the swap gates sit beside
the preamplifier, and Cenv and Chold sit side by side in the same orientation.
All dummies are tied wholly to vss, so LVS drops them.

The bias mirror is drawn by the same script with the same row router: one row of devices (the
stage diode and its 7 um copy side by side, the 14 to 1 pMOS mirror in equal 4 um fingers with the
copy at the end nearest the tail's diode, the tail's diode, the two 20 um rppd filters) under one
row holding the two MIM filter capacitors. It has no RF net, so it has no TopMetal2 lines. It is
100.1 by 67.9 um (6 801 um2) with 85 fF of extracted wiring capacitance, where the schematic had
carried 100 fF of wire estimates (both from `signoff run signoff/core.toml --only drc,lvs,pex`,
which passed DRC and LVS on both cells).

![bias_mirror](doc/bias_mirror_layout.png)

signoff/core.toml signs off the drawn core alone. In the CI run it ended SIGNOFF PASS:

| Check | Result |
|---|---|
| DRC (kit deck, KLayout) | no error |
| LVS (Magic, netgen) | match |
| Area | 464 089 um2 (lna_core.area_um2) |
| Own rule scripts (LU.b, wide-line spacing) | no violation |
| peak_in_band on the core (tt, ss_hot, ff_cold) | met |
| Layout fault (missing TopVia1) | caught by LVS |

![lna_core](doc/lna_core_layout.png)

## Simulation time

CI must finish within 120 minutes on a machine with two cores, so the whole run is held to a
budget of 10 000 CPU seconds. The clean-clone CI run of 7815735 ran under `taskset -c 0-5`
(nproc 6) on an eight-core machine with an empty HOME, while the crossings of doc/crossings.rst
ran two at a time on the other two cores. It took 63.5 minutes of wall time (3 810 s) and 22 104
CPU seconds by GNU time's record of its phases, more than twice the budget. The tables below are
what tools/cpu_table.py printed at the end of that run. A run's seconds are those from its command
file, written as it starts, to its log's last write. A fault's "top" line spans the runs listed
under it, so the runs' sum counts those twice, and the phases' total is the CI's own CPU time.

Six runs at once share the machine's caches and memory, so a run took longer than it does with
fewer beside it. In the run of 12bef03, two Monte Carlo samples at ss_hot on two otherwise idle
cores (`signoff sim signoff/osarel.toml mc --corner ss_hot --samples 2 -j 2` under
`taskset -c 0,1`, same build) took 37 and 40 s against 45 s a sample on average in its CI run. By
that share the run of 7815735 would still need about 19 000 CPU seconds on two cores, about 2.6
hours, so it would not finish within CI's 120 minutes. This is an estimate from that one pair of samples, not a
two-core run. The budget stays open in signoff/pending.

| Configuration | Part | Bench | Corner | Runs | Seconds |
|---|---|---|---|---|---|
| core | fault layout_missing_topvia1 | layout checks (extract) | bias_mirror | 1 | 1 |
| core | fault layout_missing_topvia1 | layout checks (extract) | lna_core | 1 | 2 |
| core | fault layout_missing_topvia1 | top |  | 1 | 4 |
| core | fault layout_missing_topvia1 | top (build) |  | 0 | 2 |
| core | fault layout_missing_topvia1 | top (patch) |  | 0 | 0 |
| core | rows | drc (back) |  | 0 | 12 |
| core | rows | drc (extra) |  | 0 | 13 |
| core | rows | drc (front) |  | 0 | 6 |
| core | rows | layout checks (extract) | bias_mirror | 1 | 1 |
| core | rows | layout checks (extract) | lna_core | 1 | 2 |
| core | rows | layout checks (netgen) | bias_mirror | 0 | 0 |
| core | rows | layout checks (netgen) | lna_core | 0 | 0 |
| core | rows | rules | tt | 1 | 4 |
| core | rows | tuning | ff_cold | 1 | 55 |
| core | rows | tuning | ss_hot | 1 | 58 |
| core | rows | tuning | tt | 1 | 61 |
| osarel | fault bank_cfix_size | layout checks (extract) | bias_mirror | 1 | 0 |
| osarel | fault bank_cfix_size | layout checks (extract) | lna_core | 1 | 2 |
| osarel | fault bank_cfix_size | layout checks (netgen) | bias_mirror | 0 | 0 |
| osarel | fault bank_cfix_size | layout checks (netgen) | lna_core | 0 | 0 |
| osarel | fault bank_cfix_size | model_tuning | ff_cold | 1 | 8 |
| osarel | fault bank_cfix_size | model_tuning | ss_cold | 1 | 9 |
| osarel | fault bank_cfix_size | model_tuning | ss_hot | 1 | 9 |
| osarel | fault bank_cfix_size | model_tuning | tt | 1 | 10 |
| osarel | fault bank_cfix_size | top |  | 1 | 23 |
| osarel | fault bank_cfix_size | top (build) |  | 0 | 2 |
| osarel | fault bank_cfix_size | top (patch) |  | 0 | 0 |
| osarel | fault logic_single_compare | logic | tt | 1 | 0 |
| osarel | fault logic_single_compare | top |  | 1 | 1 |
| osarel | fault logic_single_compare | top (patch) |  | 0 | 0 |
| osarel | fault mirror_diode_width | layout checks (extract) | bias_mirror | 1 | 0 |
| osarel | fault mirror_diode_width | layout checks (extract) | lna_core | 1 | 2 |
| osarel | fault mirror_diode_width | layout checks (netgen) | bias_mirror | 0 | 0 |
| osarel | fault mirror_diode_width | layout checks (netgen) | lna_core | 0 | 0 |
| osarel | fault mirror_diode_width | power | tt | 1 | 14 |
| osarel | fault mirror_diode_width | top |  | 1 | 18 |
| osarel | fault mirror_diode_width | top (build) |  | 0 | 2 |
| osarel | fault mirror_diode_width | top (patch) |  | 0 | 0 |
| osarel | rows | flow | tt | 1 | 121 |
| osarel | rows | hold | ff_cold | 1 | 29 |
| osarel | rows | hold | ss_cold | 1 | 32 |
| osarel | rows | hold | ss_cold samples | 30 | 1103 |
| osarel | rows | hold | ss_hot | 1 | 32 |
| osarel | rows | hold | tt | 1 | 31 |
| osarel | rows | hold | tt samples | 30 | 1127 |
| osarel | rows | hold_search | ff_cold | 1 | 518 |
| osarel | rows | hold_search | ss_cold | 1 | 508 |
| osarel | rows | hold_search | ss_hot | 1 | 532 |
| osarel | rows | hold_search | tt | 1 | 558 |
| osarel | rows | layout checks (extract) | bias_mirror | 1 | 0 |
| osarel | rows | layout checks (extract) | lna_core | 1 | 2 |
| osarel | rows | layout checks (netgen) | bias_mirror | 0 | 0 |
| osarel | rows | layout checks (netgen) | lna_core | 0 | 0 |
| osarel | rows | logic | tt | 1 | 0 |
| osarel | rows | mc | ff_cold samples | 50 | 2683 |
| osarel | rows | mc | ss_hot samples | 200 | 8819 |
| osarel | rows | model | ff_cold | 1 | 53 |
| osarel | rows | model | ss_cold | 1 | 68 |
| osarel | rows | model | ss_hot | 1 | 60 |
| osarel | rows | model | tt | 1 | 58 |
| osarel | rows | model_tuning | ff_cold | 1 | 10 |
| osarel | rows | model_tuning | ss_cold | 1 | 12 |
| osarel | rows | model_tuning | ss_hot | 1 | 11 |
| osarel | rows | model_tuning | tt | 1 | 9 |
| osarel | rows | offset | ss_hot samples | 30 | 1345 |
| osarel | rows | offset | tt samples | 30 | 1324 |
| osarel | rows | p1db | tt | 1 | 139 |
| osarel | rows | power | tt | 1 | 16 |
| osarel | rows | startup | ff_cold | 1 | 612 |
| osarel | rows | startup | ss_cold | 1 | 580 |
| osarel | rows | startup | ss_hot | 1 | 559 |
| osarel | rows | startup | tt | 1 | 587 |
| osarel | rows | tuning | ff_cold | 1 | 44 |
| osarel | rows | tuning | ss_cold | 1 | 77 |
| osarel | rows | tuning | ss_hot | 1 | 49 |
| osarel | rows | tuning | tt | 1 | 50 |
| total of the runs | | | | | 22084 |

| Phase | CPU seconds | Wall seconds |
|---|---|---|
| build | 9 | 6 |
| signoff_core | 223 | 74 |
| signoff_osarel | 21839 | 3677 |
| tests | 34 | 53 |
| total | 22104 | 3810 |

Most of the time goes into transient runs that carry the 2.44 GHz carrier in every step:

- The startup bench runs the whole circuit from reset with the search logic in Icarus through
  d_cosim. It uses the trapezoidal rule at reltol 1e-3 with an 18 ps step limit and `xtrtol=7`
  (Search numerics), the netlist less its shorted dummies, and at nominal devices the identical
  fingers of each transistor merged into one instance with m.
- The model bench needs the same transistor search at each corner. Within one sign-off run it
  takes the startup bench's finished search of the same inputs (deck, header, netlist, wrapper
  and logic, compared by digest) from the configuration's run folder, or runs the search itself
  when it comes first. In the run above every model bench took the startup bench's search.
- The hold, offset, hold search, tuning and p1db decks run through benches/plain.py on the same
  trimmed netlist, with fingers merged at nominal devices. The core configuration's tuning bench
  does the same. In a hold or offset sample the stage's and bank's fingers are merged too, and
  the detector, comparator and mirror keep every finger (Stage and bank fingers in the hold and
  offset samples).
- The hold deck runs at a 35 ps step, the p1db deck at the search's rule and step, and the offset
  bench approximates each threshold in 270 ns, with each compare 20 ns after its swap as in
  the search (Numerics of the plain decks).
- A Monte Carlo sample fits the model from the die's block simulations, refits the swing law from
  a 40 ns envelope run at the search's 18 ps step and runs the model search, whose clock lives in
  the logic's domain (One die per Monte Carlo sample, and its CPU time).

The attempts on the budget, each part measured in the clean-clone CI runs named:

| Part | c45ebdb, eight cores | cf838e2, two cores | 5934825, two cores | 12bef03, six at once | 7815735, six at once |
|---|---|---|---|---|---|
| transistor search | 1 170 to 1 410 s each, eight a run | 435 to 453 s each, four a run | 500 to 504 s each, four a run | 631 to 738 s each, four a run | 559 to 612 s each, four a run |
| Monte Carlo sample | 45 s, 8 900 s for 200 | 25 s, 5 035 s for 200 | 28.4 s, 5 686 s for 200 | 45 s, 8 993 s for 200 at ss_hot and 2 309 s for 50 at ff_cold | 44 s, 8 819 s for 200 at ss_hot and 2 683 s for 50 at ff_cold |
| hold mismatch row | about 48 s a sample | 1 422 s for 30 | 632 s for 30 | 1 963 s for 60, at tt and ss_cold | 2 230 s for 60 |
| offset mismatch row | about 3 000 s for 60 | 1 831 s for 60 | 1 067 s for 60 | 2 634 s for 60 | 2 669 s for 60 |
| hold search | | | 149 to 163 s each | 477 to 508 s each | 508 to 558 s each |
| p1db | | 196 s | 76 s | 109 s | 139 s |
| core configuration | | 266 s | 115 s | 150 s | 223 s |
| whole CI | about 24 000 s, 78.5 minutes | 11 646 s, 98.6 minutes | 10 737 s, 90.6 minutes | 21 581 s, 61.9 minutes | 22 104 s, 63.5 minutes |

Since 5934825 the comparator gained its preamplifier, whose devices every transistor search and
every model search now carry, and the search keeps more codes and runs longer (4.31 to 4.78 us
against 4.14 to 4.37 us). The Monte Carlo row gained 50 samples at ff_cold (mc_ff), the hold
mismatch rows 30 samples at ss_cold, and the hold search its second case with env 5 mV above
hold. The offset bench now compares 20 ns after each swap, as the search does, over 270 ns.

These attempts were measured and not taken, each for the reason given:

| Attempt | Saving | Why not |
|---|---|---|
| model search at the trapezoidal rule, reltol 1e-4 | 28 % of the search, about 780 s a run | 3 of the 200 samples of the run of c15e21d ended on another code |
| model search at `xtrtol=14` | 16 % of the search, about 450 s | one sample stopped early, five ended on another code, and ff_cold chose 20 in place of 18 |
| KLU in the model search, blocks.sp and the hold search deck | within the spread between repeats | device evaluation takes 85 to 92 % of each run |
| transistor search at a 20 ps step | about 10 %, 180 s | codes 13 at ff_cold and 6 at ss_cold against the reference's 12 and 5 (Search numerics) |
| hold search deck at reltol 1e-3 and 18 ps | about 22 %, 130 s | the error after eight codes lay 0.176 mV from the reference at ff_cold |
| offset deck at 30 or 35 ps | 24 to 29 % of the row | ss_hot sample 4 took another decision and its offset moved by 0.8 mV |
| hold deck at 45 or 50 ps | a further 15 % of the row | steps were rejected and the errors moved by 0.07 to 0.33 mV |
| envelope run with 17 ns codes in place of 20 ns | 15 % of the run, about 280 s | beta came out at 1.56 at ss_cold against 1.08 |

These attempts were made on the circuit of 5934825, whose CI took 10 737 s on two cores. With the
preamplifier a Monte Carlo sample takes 37 to 40 s on two idle cores, where it took 28.4 s, and
its model search 29 to 32 s of that. The Monte Carlo rows alone then need about 9 600 s, nearly the
whole budget. The model search is set by the comparator's transistors at every Newton step, its
envelope run by the carrier, and its block fit by operating points that each need gmin stepping.
A transistor search keeps 18 ps, the longest step that kept the reference's codes at tt and ss_cold
(Search numerics, Rerun with the preamplifier).

## Datasheet

doc/datasheet.md describes the IP for its users: ports, operating conditions, the start-up
sequence, plots at each corner's calibrated code and every row of a sign-off run. `make datasheet`
rewrites its plots and tables from a finished run of signoff/osarel.toml (DATASHEET_RUN, by
default build/signoff/osarel) with the sweeps of datasheet/datasheet.toml, outside CI. It needs
matplotlib, which requirements.txt installs. `make touchstone` writes a 50 ohm .s2p file of each
corner at its calibrated code into build/datasheet/.

## Use

The project needs `signoff`, the sign-off command installed on this machine, besides ngspice,
Icarus Verilog and Python 3 with NumPy, and OpenROAD-flow-scripts in $FLOW_HOME for the search
logic. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. Until every row is met
and built, it ends SIGNOFF OPEN.

On a fresh machine, these two commands set up and run the project:

```
make typical    # builds the coil models and the logic, then runs the startup bench at tt
make test       # the project's tests, as CI runs them
```

`make signoff` runs `signoff run` on signoff/osarel.toml and signoff/core.toml whole, as CI does
after the tests, `make corners` runs every bench at every corner, and `make crossings` runs each
block's shortest bench at the crossings of the supply and temperature ranges, both outside CI.
`make flow` takes the search logic through the OpenROAD flow into build/flow. `make convergence`
runs the start-up search at every corner at the sign-off header's numerics and at the bench's own
setting and compares their compares, and `make convergence_decks` does the same for the hold,
hold search and offset decks at tt and ff_cold, both outside CI. `make help` lists every target.

| Path | Contents |
|---|---|
| blocks/ | the schematic subcircuits of every block |
| benches/ | ngspice benches and the scripts that measure them |
| rtl/ | the search logic (top, reset synchroniser, peak search) and its d_cosim wrapper |
| flow/ | OpenROAD flow settings, constraints and script of the search logic |
| model/ | the Verilog-A model and its fit |
| datasheet/ | the sweeps of the datasheet, a configuration outside sign-off |
| tools/ | coil generator, core layout script, gm/ID tables, RF measurements, own layout rules and the layout picture |
| signoff/ | sign-off configuration, locked limits, pending rows |
| convergence/ | the convergence runs of the search and plain decks, a configuration outside sign-off |
| doc/ | datasheet, design review and design notes |
| tests/ | tests, their cases and the planted faults |
