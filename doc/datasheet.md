# Osarel datasheet

Osarel is a 2.44 GHz low-noise amplifier for IHP SG13G2. It is a cascode common-source stage with
inductive source degeneration and a tuned load. A 5-bit cap_cmim bank sits on the load tank, and at
power-up a peak search steps through all 32 bank codes with a -20 dBm tone applied and keeps the
code that gives the highest output level. The gain peak then stays in the 2.40 to 2.48 GHz band
over process, supply and temperature without a trim.

The IP contains these parts:

- lna_core, the drawn core (stage, bank, envelope detector with its hold capacitor, StrongARM comparator)
- bias_mirror, drawn, which biases the stage and the detector tail from the 100 uA reference
- the gate, source and load coils Lg, Ls and Ld, which are placed outside the core and modelled by tools/coilgen.py from their geometry
- peak_search, the search logic in SystemVerilog, clocked at 50 MHz

Every figure in this note comes from simulation. We take lna_core and bias_mirror from their
extracted layouts (transistors, kit passives and wiring capacitance) unless a table says otherwise.

## Ports

The analog ports are those of the osarel subcircuit (blocks/osarel.sp). clk, rst_n and done
belong to peak_search, whose outputs drive b0 to b4, smp, det_en, swap and cmp_en and whose
input is q. Every digital input of the core enters through the core's own inverters.

| Port | Direction | Level | Timing | Function |
|---|---|---|---|---|
| rfin | input | 50 ohm source, AC coupled inside | -20 dBm tone at 2.44 GHz from the release of rst_n until done rises | RF input, through Lg to the gate of the common-source device |
| rfout | output | 50 ohm load, AC coupled inside | | RF output from the tank |
| iref | input | 100 uA into the port | present before rst_n is released | reference for the stage and detector bias |
| vdd | supply | 1.08 to 1.32 V | | supply of the core, the mirror and the load coil |
| vss | ground | 0 V | | ground and substrate |
| b0 to b4 | input | CMOS, 0 and vdd | change on a rising clk edge | bank code, b0 the least significant bit, a high bit adds its capacitors |
| smp | input | CMOS | high for 20 cycles after reset and 2 cycles for each kept code | high: hold tracks env |
| det_en | input | CMOS | high from the first cycle after reset until done | high: detector follower and tail on |
| swap | input | CMOS | changes once a code, one cycle after the first compare | high: comparator inputs crossed |
| cmp_en | input | CMOS | high for one cycle, twice a code | high: comparator evaluates |
| q | output | CMOS, 0 and vdd | valid at the rising clk edge that ends cmp_en | high when env is above hold with swap low, or below hold with swap high |
| clk | input | CMOS | 50 MHz | search clock |
| rst_n | input | CMOS, active low | asynchronous | reset, code 16 and every other output low |
| done | output | CMOS | rises 4.14 to 6.0 us after rst_n is released | high once the chosen code is applied and the detector is off |

In the testbenches every digital input is driven through 1 kohm with 100 ps edges, q is loaded
with 2 fF, and iref comes from a current source with 100 kohm beside it.

## Operating conditions

| Quantity | Value |
|---|---|
| Supply | 1.08 to 1.32 V, 1.2 V typical |
| Temperature | -20 to 85 C |
| Reference current | 100 uA |
| Search clock | 50 MHz |
| Source and load | 50 ohm, each with 0.2 pF of pad capacitance |
| Supply feed in the testbenches | 0.5 nH and 0.5 ohm |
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

## Start-up sequence

The search starts when rst_n is released with vdd, iref, clk and the tone present. On the first
clock edge det_en and smp rise together and the code goes from 16 to 0, so that the hold tracks
the level of code 0 for 20 cycles before the first compare. Each further code then runs through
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
and done rises. The search takes 207 cycles (4.14 us) when no code is kept and 300 cycles (6.0 us)
when every code is. Note that the search keeps a code only when it beats the held level by the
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
build/signoff/osarel).

<!-- Generated by tools/datasheet.py (make datasheet) from here to the end mark. -->
<!-- End of the generated part. -->

## Not built yet

The Verilog-A model of stage, bank and detector is not built, so these parts are missing:

- the rows mc_cal and model_agree, shown above as not built yet
- the search trace of the model (env, hold and code against time), which `make datasheet_model` plots from build/datasheet/model_trace.txt once the model's search bench writes it with wrdata (vectors time, env, hold and code)
- the histogram of the calibration loss over the 200 Monte Carlo samples, which the same target plots from loss_db in each sample's command.log of the mc bench (spec/mc/ss_hot_sample_N in the run)

Until then `make datasheet_model` stops with the name of the missing file. The rows of the
peak search's OpenROAD flow (flow_setup, flow_hold and flow_drc) are also not built yet.
