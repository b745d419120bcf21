# Osarel datasheet

Osarel is a 2.44 GHz low-noise amplifier for IHP SG13G2. It is a cascode common-source stage with
inductive source degeneration and a tuned load. A 5-bit cap_cmim bank sits on the load tank, and at
power-up a peak search steps through all 32 bank codes with a -20 dBm tone applied and keeps the
code that gives the highest output level. At every sign-off corner the chosen code's gain at
2.44 GHz then lies within 0.25 dB of the best code's, without a trim. Because the gain curve over
the codes is flat at its top, the chosen code's own gain peak can lie a few percent above 2.44 GHz
(Start-up search).

The IP contains these parts:

- lna_core, the drawn core (stage, bank, envelope detector with its hold capacitor, StrongARM comparator
  behind its swap network and preamplifier)
- bias_mirror, drawn, which biases the stage and the detector tail from the 100 uA reference
- the gate, source and load coils Lg, Ls and Ld, which are placed outside the core and modelled by tools/coilgen.py from their geometry
- the RF pin's protection, the kit's diodevdd_2kv and diodevss_2kv, one of each on rfin beside the coils
- osarel_logic, the search logic in SystemVerilog as hardened by the OpenROAD flow (a reset
  synchroniser of two flops in front of peak_search), clocked at 50 MHz

Every figure in this note comes from simulation. We take lna_core and bias_mirror from their
extracted layouts (transistors, kit passives and wiring capacitance) unless a table says otherwise.

## Ports

The analog ports are those of the osarel subcircuit (blocks/osarel.sp). clk, rst_n and done
belong to osarel_logic (rtl/osarel_logic.sv), whose outputs drive b0 to b4, smp, det_en, swap and
cmp_en and whose input is q. Every digital input of the core enters through the core's own inverters.

| Port | Direction | Level | Timing | Function |
|---|---|---|---|---|
| rfin | input | 50 ohm source, AC coupled inside, ESD diodes to vdd and vss | -20 dBm tone at 2.44 GHz from the release of rst_n until done rises | RF input, through Lg to the gate of the common-source device |
| rfout | output | 50 ohm load, AC coupled inside | | RF output from the tank |
| iref | input | 100 uA source from ground into the port, with 100 kohm from iref to vss beside it | present before rst_n is released | reference for the stage and detector bias |
| vdd | supply | 1.08 to 1.32 V | | supply of the core, the mirror and the load coil |
| vss | ground | 0 V | | ground and substrate |
| b0 to b4 | input | CMOS, 0 and vdd | change on a rising clk edge | bank code, b0 the least significant bit, a high bit adds its capacitors |
| smp | input | CMOS | high for 20 cycles from the third clk edge after rst_n rises, and 2 cycles for each kept code | high: hold tracks env |
| det_en | input | CMOS | rises on the third clk edge after rst_n rises, falls with done | high: detector follower and tail on |
| swap | input | CMOS | changes once a code, one cycle after the first compare | high: comparator inputs crossed |
| cmp_en | input | CMOS | high for one cycle, twice a code | high: comparator evaluates |
| q | output | CMOS, 0 and vdd | valid at the rising clk edge that ends cmp_en | high when env is above hold with swap low, or below hold with swap high |
| clk | input | CMOS | 50 MHz | search clock |
| rst_n | input | CMOS, active low | asserted asynchronously, released on the second clk edge after it rises | reset, code 16 and every other output low |
| done | output | CMOS | rises after the last code, 4.18 to 6.06 us after rst_n rises | high once the chosen code is applied and the detector is off |

The diodes on rfin protect it only together with the chip's supply clamp between vdd and vss,
which the IP does not contain, since a discharge into rfin passes through that clamp. Every simulation carries them with their capacitance, leakage and
noise.

In the testbenches every digital input is driven through 1 kohm with 100 ps edges, q is loaded
with 2 fF, and iref comes from a 100 uA current source from ground, with 100 kohm from iref to vss
beside it.

## Operating conditions

| Quantity | Value |
|---|---|
| Supply | 1.08 to 1.32 V, 1.2 V typical |
| Temperature | -20 to 85 C |
| Reference current | 100 uA |
| Search clock | 50 MHz |
| Source and load | 50 ohm, each with 0.2 pF of pad capacitance |
| Supply feed in the testbenches | 0.5 nH and 0.5 ohm |
| Ground return in the testbenches | vss joined directly to the ground of both RF ports, with no inductance shared by the input and output returns |
| Calibration tone | -20 dBm at 2.44 GHz |
| Band | 2.40 to 2.48 GHz |

The sign-off corners take the kit's worst or best resistor, capacitor and HBT corners with the
process corner, and scale the coils' metal resistance by coil_rs (the TopMetal2 sheet-resistance
spread of the kit).

| Corner | Process | Supply | Temperature | Passives | coil_rs |
|---|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | typical | 1.0 |
| ss_hot | ss | 1.08 V | 85 C | wcs | 1.318 |
| ss_cold | ss | 1.08 V | -20 C | wcs | 1.318 |
| ff_cold | ff | 1.32 V | -20 C | bcs | 0.682 |

## Stability

The stability row under Results (Rollett K above 1 from 0.1 to 10 GHz) was run with the ground
return of the operating conditions; inductance shared by the input and output returns, such as one
ground bond between vss and a board ground that both RF ports return to, can lower K below 1 and is
not covered by this datasheet's figures.

## Start-up sequence

The search starts when rst_n is released with vdd, iref, clk and the tone present. rst_n comes
from outside the IP, so it passes through two flops with asynchronous clear, and the reset of
peak_search is released on the second clock edge after rst_n rises. The search takes its first
step on the third edge: det_en and smp rise together and the code goes from 16 to 0, so that the
hold tracks the level of code 0 for 20 cycles before the first compare. Each further code then runs through
these 20 ns cycles:

| Cycle | Action |
|---|---|
| SET | the new code settles in the tank and the detector |
| COMPARE_A | cmp_en high, env compared with hold |
| SETTLE_A | cmp_en low, env and hold recover from the latch's kick |
| SWAP | swap changes |
| COMPARE_B | cmp_en high, with the inputs the other way round |
| SETTLE_B | the code is kept when both compares say that env is above hold |
| SAMPLE (2 cycles) | kept code only, smp high and the hold takes env |
| RELEASE | kept code only, smp low one edge before the code moves |

A lost code takes 6 cycles and a kept one 9. After code 31 the kept code is applied, det_en falls
and done rises. From its first step the search takes 207 cycles (4.14 us) when no code is kept and
300 cycles (6.0 us) when every code is. Counted from the first clock edge after rst_n rises, done
rises on edge 210 when no code is kept and on edge 303 when every code is, 4.18 to 6.06 us after
rst_n rises. Note that the search keeps a code only when it beats the held level by the
comparator's keep level, so it can stop short of the best code where the gain curve is flat. The
gain lost that way is the function row below.

## Layout

![lna_core](lna_core_layout.png)

lna_core as drawn by tools/draw_core.py (`make layout`, picture by `make png`).

![bias_mirror](bias_mirror_layout.png)

bias_mirror as drawn by the same script.

## Results

The plots and tables below are written by tools/datasheet.py. `make datasheet` reads the
calibrated code of each corner from a finished sign-off run of signoff/osarel.toml, runs the
benches of datasheet/datasheet.toml at that code (the same corners, with lna_core and
bias_mirror from their extracted layouts), and writes the plots into doc/datasheet/ and the part
of this note between the two marks. `make touchstone` writes a 50 ohm .s2p file of each corner at
its calibrated code into build/datasheet/. The run is chosen with DATASHEET_RUN (by default
build/signoff/osarel). For the run named below, `make datasheet` took 78 s of CPU time from an
empty build/datasheet/, and the `make touchstone` after it 2 s, since it reuses the sweeps at the
calibrated codes.

<!-- Generated by tools/datasheet.py (make datasheet) from here to the end mark. -->

The calibrated codes and every figure of this part come from the sign-off run of commit 7815735 ("Envelope windows whose steps stay below 0.05 mV count as settled, for the samples at ff_cold whose env creeps by 0.03 mV a window; cal_peak figures from the clean-clone CI run of d6b7c77"), verdict OPEN, with the spec check open. The plots were made at those codes with datasheet/datasheet.toml, with lna_core and bias_mirror from their extracted layouts and the detector off.

### Start-up search

The startup bench releases rst_n at 45 ns and stops the transient once done has settled.

| Corner | Chosen code | Best code | Transient stopped at |
|---|---|---|---|
| tt | 11 | 15 | 4.425 us |
| ss_hot | 0 | 7 | 4.249 us |
| ss_cold | 7 | 11 | 4.369 us |
| ff_cold | 21 | 27 | 4.723 us |

### Plots

![s21](datasheet/s21.png)

S21 at each corner's calibrated code (sweep bench).

![nf](datasheet/nf.png)

Noise figure at each corner's calibrated code, from .noise with the source at 290 K and the 50 ohm load's own noise left out (sweep bench).

![s11](datasheet/s11.png)

S11 at each corner's calibrated code (sweep bench).

![gain_codes](datasheet/gain_codes.png)

S21 at 2.44 GHz for every bank code, with the code chosen by the search as a filled circle and the best code as an open diamond (codes bench).

![coil_q](datasheet/coil_q.png)

Q of each generated coil model driven alone, at every corner's coil_rs and temperature (coil_q bench).

### Rows

Each row at each corner, with the status that the run gave it. Run names the bench and the netlists.

| Row | Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Run | Status |
|---|---|---|---|---|---|---|---|---|
| s21 | S21 at 2.44 GHz with the code that the start-up search chose | at least 10 dB | 16.37 | 14.58 | 15.95 | 18.14 | startup, extracted | met |
| nf | noise figure at 2.44 GHz with the calibrated code, from .noise | at most 5 dB | 1.80 | 2.34 | 1.58 | 1.33 | startup, extracted | met |
| s11 | worst S11 from 2.40 to 2.48 GHz with the calibrated code | at most -7 dB | -12.86 | -13.50 | -13.83 | -11.70 | startup, extracted | met |
| peak_in_band | distance of the gain peak from 2.44 GHz, for the bank code that comes closest | at most 1 % | 0.10 | 0.28 | 0.05 | 0.00 | tuning, extracted | met |
| stability | least Rollett K from 0.1 to 10 GHz over all 32 bank codes | at least 1 | 2.09 | 2.62 | 2.37 | 1.63 | tuning, extracted | met |
| power | supply power with the detector off | at most 11 mW | 4.35 |  |  |  | power, extracted | met |
| model_agree | model minus transistors on calibrated S21 at 2.44 GHz, signed | -0.5 to 0.5 dB | 0.04 | 0.25 | 0.10 | -0.03 | model | met |
| nf_typ | noise figure at typical | at most 3.5 dB (stretch) | 1.80 |  |  |  | startup, extracted | met (stretch) |
| p1db | input 1 dB compression point at 2.44 GHz, typical | at least -20 dBm (stretch) | -11.61 |  |  |  | p1db, extracted | met (stretch) |
| function_tt | gain lost by the chosen code against the best code, after the start-up search | at most 1 dB | 0.08 |  |  |  | startup, extracted | met |
| function | the same at every corner | at most 1 dB | 0.08 | 0.21 | 0.05 | 0.08 | startup, extracted | met |
| logic_bench | failed checks of the self-checking bench of the peak search | at most 0 | 0 |  |  |  | logic, RTL in Icarus | met |
| logic_reset | outputs still unknown after reset, in Icarus | at most 0 | 0 |  |  |  | logic, RTL in Icarus | met |
| flow_setup | worst setup slack at the slow and fast corners, 5% derate, 50 MHz | at least 0 ns | 14.99 |  |  |  | flow, routed logic with the flow's parasitics | met |
| flow_hold | worst hold slack at the slow and fast corners, 5% derate | at least 0 ns | 0.12 |  |  |  | flow, routed logic with the flow's parasitics | met |
| flow_drc | violations left after detailed routing | at most 0 | 0 |  |  |  | flow, routed logic with the flow's parasitics | met |
| hold_track_corners | signed hold error after 100 ns of tracking, nominal devices | 0.5 to 3 mV | 2.21 | 1.72 | 1.00 | 2.55 | hold, extracted | met |
| hold_step_corners | signed hold error after a 1 dB step and a kept sample, nominal devices | 0.5 to 3 mV | 2.61 | 2.06 | 1.41 | 2.88 | hold, extracted | met |
| hold_search | signed hold error after eight codes of compares with swap and no code kept | 0.5 to 3 mV | 0.92 | 1.08 | 0.55 | 0.65 | hold_search, extracted | met |
| hold_creep | drift of the hold over eight codes of compares with env held 5 mV above it by a servo | -0.2 to 0.2 mV | 3.06 | 2.84 | 2.85 | 3.29 | hold_search, extracted | missed |
| search_loss | gain lost by the chosen code against the best code after the start-up search, at most 0.25 dB at every corner | at most 0.25 dB | 0.08 | 0.21 | 0.05 | 0.08 | startup, extracted | met |
| s11_margin | worst S11 from 2.40 to 2.48 GHz with the calibrated code, at most -10 dB at every corner | at most -10 dB | -12.86 | -13.50 | -13.83 | -11.70 | startup, extracted | met |
| cal_peak | distance of the chosen code's gain peak from 2.44 GHz, signed | -1 to 1 % | 1.33 | 3.05 | 1.05 | 1.21 | startup, extracted | missed |
| s21_tt | S21 at 2.44 GHz with the calibrated code at typical, with the RF pin's ESD diodes | at least 16 dB | 16.37 |  |  |  | startup, extracted | met |
| nf_tt | noise figure at 2.44 GHz with the calibrated code at typical, with the RF pin's ESD diodes | at most 2 dB | 1.80 |  |  |  | startup, extracted | met |
| power_tt | supply power with the detector off, at most 4.5 mW | at most 4.5 mW | 4.35 |  |  |  | power, extracted | met |
| code_margin | bank code whose gain peak lies closest to 2.44 GHz, at least 3 codes inside either end | 3 to 28 | 15 | 8 | 9 | 25 | tuning, extracted | met |
| model_peak | distance of the fitted model's gain peak from 2.44 GHz, for the bank code that comes closest | at most 1 % | 0.04 | 0.06 | 0.12 | 0.06 | model_tuning, model fitted on the extracted core | met |

The mismatch rows use fixed seeds. Each sample must meet the limit unless a statistic is named, and then the statistic must.

| Row | Figure | Limit | Samples | Value | Run | Status |
|---|---|---|---|---|---|---|
| mc_cal | share of samples whose calibrated gain lies within 1 dB of the best code's gain | at least 0.95 | 200 at ss_hot, mean | 1 (ss_hot) | model | met |
| hold_track | signed hold error after 100 ns of tracking | 0.5 to 3 mV | 30 at tt and ss_cold | 0.89 to 2.40 | hold, extracted | met |
| hold_step | signed hold error after a 1 dB step and a kept sample | 0.5 to 3 mV | 30 at tt and ss_cold | 1.29 to 2.78 | hold, extracted | met |
| comparator_offset | sigma of the comparator's input offset, read through the detector | at most 4 mV | 30 at tt and ss_hot, sigma | 1.77 (tt), 2.00 (ss_hot) | offset, extracted | met |
| mc_ff | share of samples at ff_cold whose calibrated gain lies within 1 dB of the best code's gain | at least 0.95 | 50 at ff_cold, mean | 1 (ff_cold) | model | met |
| mc_ff_loss | mean gain lost by the chosen code against the best code over the samples at ff_cold | at most 0.3 dB | 50 at ff_cold, mean | 0.12 (ff_cold) | model | met |

<!-- End of the generated part. -->

## Model

The Verilog-A model stands in for the stage, the bank and the detector in the search of every
Monte Carlo sample (design note on the Verilog-A model). `make datasheet_model` draws these two
plots from the same sign-off run: the model's start-up search at tt from the model bench's run
folder, and the calibration loss of the 200 mismatch samples at ss_hot from the mc bench, each
sample's loss being the model's best gain less the gain at the code that its search chose.

![model_trace](datasheet/model_trace.png)

The model's start-up search at tt (model bench): env and hold, with the comparator's kicks at each
compare, and the code.

![mc_loss](datasheet/mc_loss.png)

Calibration loss over the Monte Carlo samples at ss_hot (mc bench, model with the transistor
comparator and its own mismatch).
