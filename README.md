# Osarel

Osarel is a 2.44 GHz low-noise amplifier for the radio of a sensor-hub chip on IHP SG13G2. It is a
cascode common-source stage with inductive source degeneration and a tuned load. At power-up it
searches the 32 codes of a 5-bit cap_cmim bank on its load for the highest output level and keeps
the best, so the gain peak stays in the band over process, 1.08 to 1.32 V and -20 to 85 C.

The gate, source and load coils sit outside the core. tools/coilgen.py builds each of them segment
by segment from its geometry and the kit's metal stack (partial self and mutual inductance of every
straight segment, skin-effect resistance, oxide and substrate branches), and the couplings of the
gate and source coils to the load coil follow from where the coils are placed. Every simulation of
the amplifier carries those couplings.

## Block diagram

```
              Lg                 Ld (to vdd)
 rfin ──────/\/\/──┬──────────────/\/\/──┬───────────── d ──┬── Cout ── rfout
                   │                     │                   │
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
                     q ── peak_search (SystemVerilog, 50 MHz) ── b0..b4, det_en, smp, swap, cmp_en
```

| Block | File | Function |
|---|---|---|
| lna_stage | blocks/lna_stage.sp | cascode stage, input match, output tap and supply decoupling |
| cap_bank | blocks/cap_bank.sp | 5-bit binary-weighted cap_cmim bank with sg13_lv nMOS switches |
| bias_mirror | blocks/bias_mirror.sp | stage diode and filter from the 100 uA reference, and a mirror of the detector tail's own length |
| env_detector | blocks/env_detector.sp | source-follower peak detector behind an RC ripple filter, with a switched hold capacitor |
| strongarm | blocks/strongarm.sp | StrongARM comparator with a delayed input swap network |
| lna_core | blocks/lna_core.sp | the drawn core (the four blocks above), laid out by tools/draw_core.py |
| osarel | blocks/osarel.sp | core, bias mirror and the coils |
| peak_search | rtl/peak_search.sv | the search sequence |
| coils | coils/coils.toml | coil geometry and placement for tools/coilgen.py |

## Search sequence

After reset, det_en and smp rise together and the detector tracks code 0 for 20 cycles, so the
hold starts from a real level. Each later code takes seven 20 ns cycles: set the code, compare env
with hold, swap the comparator inputs, compare again, decide, sample and release. A code is kept
and the hold resampled only when both compares say that env is above hold. After code 31 the best
code is applied, det_en falls and done rises. A whole search takes 238 cycles (4.76 us).

## Results

Every figure in this section is from the schematic (transistors, kit passives, junction areas and
estimated wire loads, the generated coil models) and names the bench and corner that made it. These
runs predate the drawn core. The schematic then still held the wire estimates and a 0.22 pF fixed
capacitor in the bank, which the drawn core has since replaced (see Layout below), and the
Verilog-A model is not built.

| Row | Limit | Figure | Run |
|---|---|---|---|
| S21 at 2.44 GHz, calibrated code | at least 10 dB | 16.00 dB | startup, tt |
| NF at 2.44 GHz, calibrated code | at most 5 dB (stretch 3.5 dB) | 1.81 dB | startup, tt |
| S11, 2.40 to 2.48 GHz | at most -7 dB | -12.7 dB | startup, tt |
| Gain lost by the chosen code | at most 1 dB | 0.03 dB (code 15, best 19) | startup, tt |
| Peak distance from 2.44 GHz, best code | at most 1 % | 0.06 % | tuning, tt |
| Rollett K, 0.1 to 10 GHz, all codes | above 1 | 4.51 | tuning, tt |
| Power, detector off | at most 11 mW | 4.24 mW | power, tt |
| Input P1dB (stretch) | at least -20 dBm | -11.8 dBm | p1db, tt |

The startup and tuning benches meet their rows at the other three corners too:

| Corner | Code (best) | S21 | NF | Worst S11 | Gain lost | Peak distance | Least K |
|---|---|---|---|---|---|---|---|
| tt | 15 (19) | 16.00 dB | 1.81 dB | -12.7 dB | 0.03 dB | 0.06 % | 4.51 |
| ss_hot | 10 (11) | 14.42 dB | 2.38 dB | -12.6 dB | 0.03 dB | 0.21 % | 5.49 |
| ss_cold | 13 (15) | 15.59 dB | 1.61 dB | -11.7 dB | 0.01 dB | 0.10 % | 5.76 |
| ff_cold | 22 (27) | 17.51 dB | 1.34 dB | -12.2 dB | 0.13 dB | 0.08 % | 3.84 |

The best code is the one with the highest small-signal gain at 2.44 GHz. The search works on the
-20 dBm tone, and the gain curve is flat near its peak, so it can stop a few codes short at a
cost of hundredths of a dB. The rows that are not met or not built yet are in signoff/pending,
which CI prints, with the reason for each.

The coil tool gives these figures at 2.44 GHz:

| Coil | L (tt) | Q (tt) | Q (ss_hot) |
|---|---|---|---|
| Lg | 9.99 nH | 10.1 | 8.6 |
| Ls | 0.39 nH | 11.4 | 9.2 |
| Ld | 2.95 nH | 15.6 | 12.9 |

The couplings are k(Lg, Ld) = -0.0012 and k(Ls, Ld) = -0.0011.

## Layout

tools/draw_core.py draws lna_core (`make layout`, part of `make all`) into build/gds/lna_core.gds.
It builds each kit PCell once through the klayout module of $PYTHON_EXE, places the devices in
rows with gdstk, and routes every pin on a Metal2 stub to a Metal3 track in the channel above its
row. Nets that span several rows join their tracks through Metal4 spines on the left, and spines
whose rows do not overlap share a column. The RF nets, the bank's switch nodes and the compared
levels (env, hold and the comparator inputs) keep 2 um to their neighbours in the channels. The tank
node d runs on TopMetal2 instead: a TopVia2 on every capacitor plate at d, a bar over each row and
a trunk beside the rows, which the drain tracks of M2 and Rq reach through a via stack. The rf and
out ports are labelled on the plates of Cin (TopMetal1) and Cout (Metal5). Every device size sits
in one table at the top of the script and matches the block files.

The cap_bank units form one 6 by 10 array whose outer ring is dummy units, with each bit's units
spread symmetrically over the inner 4 by 8. The comparator's input pair is drawn as halves in the
order A B B A between two dummies, and Cenv and Chold sit side by side in the same orientation.
All dummies are tied wholly to vss, so LVS drops them.

signoff/core.toml signs off the drawn core alone (`signoff run -j 2 signoff/core.toml`). Its last
run ended SIGNOFF PASS with these figures:

| Check | Result |
|---|---|
| DRC (kit deck, KLayout) | no error |
| LVS (Magic, netgen) | circuits match uniquely |
| Area | 453 500 um² (lna_core.area_um2), 598 x 759 um |
| Extracted wiring | 2367 fF over all nets (lna_core.wiring_fF), 138 fF of it at d |
| Layout fault (missing TopVia1) | caught by LVS |

The tuning bench on the extracted core gives:

| Corner | Best code | Peak distance | Least K |
|---|---|---|---|
| tt | 15 | 0.11 % | 3.16 |
| ss_hot | 6 | 0.04 % | 3.87 |
| ff_cold | 27 | 0.07 % | 2.59 |

The largest step between neighbouring codes is 0.7 % at each of these corners.

The source node s still runs on Metal3 tracks, and no RF net has a ground return of its own yet.
signoff/osarel.toml does not yet take lna_core from its layout, so its benches still simulate the
schematic, which lacks the wiring at d and peaks near the top of the code range.

With lna_core taken from its layout, the startup bench at tt gives S21 of 14.06 dB, NF of 1.86 dB
and S11 of -8.4 dB, but the search keeps code 0, 1.36 dB below the best code 23. In its trace the
hold level steps by about 4 mV at each swap edge, and no code is kept although env leads hold by
2 to 4 mV from code 5 to code 21. The comparator and its swap network on the extracted netlist are
the first suspects. This row is open in signoff/pending.

## Simulation time

The startup bench runs the whole circuit at transistor level from reset with the search logic in
Icarus through d_cosim, with the carrier in every time step. At tt its search transient took
652 s of CPU time (search_cpu_s of the startup bench), and the whole bench took 11 minutes. The
searches at the other corners took 612 to 653 s. The search deck uses the trapezoidal rule with reltol 1e-3
and a 25 ps maximum step. Against gear with reltol 1e-4, the same first 300 ns took a quarter of the
time points and moved the detector level at code 0 by less than 1 mV.

## Use

The project needs `signoff`, the sign-off command installed on this machine, besides ngspice,
Icarus Verilog and Python 3 with NumPy. Only a `signoff run` whose last line is SIGNOFF PASS is
signed off. Until every row is met and built, it ends SIGNOFF OPEN.

On a fresh machine, these two commands set up and run the project:

```
make typical    # builds the coil models and the logic, then runs the startup bench at tt
make test       # the project's tests, as CI runs them
```

`make signoff` runs `signoff run signoff/osarel.toml` whole, as CI does after the tests, and
`make corners` runs every bench at every corner outside CI.

| Path | Contents |
|---|---|
| blocks/ | the hand-written subcircuits |
| benches/ | ngspice benches and the scripts that measure them |
| rtl/ | the peak search and its d_cosim wrapper |
| tools/ | coil generator, core layout script, gm/ID tables, RF measurements, own layout rules and the layout picture |
| signoff/ | sign-off configuration, locked limits, pending rows |
| doc/ | design review and design notes |
| tests/ | tests, their cases and the planted faults |
