Design review
=============

The plan was reviewed before any design work. Concrete cases were worked through it as hand
calculations (headroom, tuning range, stability and start-up at the worst corner, the search
sequence and the CPU time of the longest run). Each finding below gives the failing case, its
severity, the fix that the design carries, and the test or run that covers it. A second reading of
the plan and the specification added cases C1 and C2, which were not simulated when they were
raised. A reading of the first landing as built added F1 to F5. The cure of F3 changed the detector,
so it was reviewed again by working cases through the change (D1 to D4), the drawn core added L1 to
L3, the model added M1 and M2, and a review of the built specification added the G rows at the end.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 28 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Ld returns the tank current through the 0.5 nH supply feed of the bench. Without on-chip
       decoupling the tank sees 3.5 nH and sits 7.4 % low at typical, and a few pF resonate with
       the feed between 2.4 and 5 GHz.
     - high
     - 100 pF of cap_cmim from vdd to vss beside the supply end of Ld in the stage, and a second
       100 pF leg behind 2.2 ohm (rppd) that damps the feed resonance near 500 MHz.
     - tuning bench (peak_err_pct, k_min) with the feed in every bench, stage bench
       (z_supply_ohm at 2.44 GHz)
   * - R2
     - A hold that reads low makes the keep test accept every slightly worse code. At ss_hot a
       hold 1.5 mV low walks the search from code 9 to code 31 and loses 1.7 to 1.9 dB.
     - high
     - The hold error is positive by design. The pMOS side of the complementary hold switch is
       wider than the nMOS side, the nMOS charge has a half-size dummy, and Chold equals Cenv.
       swap returns on its own cycle, away from smp.
     - detector bench (signed hold error from the disabled operating point), function_tt and
       function rows from the startup bench
   * - R3
     - The transient starts with det_en low, so env and hold sit near vdd. One sample cycle
       leaves hold about 0.15 V high, no code is kept, and the search returns code 0.
     - high
     - det_en and smp rise together at reset release and stay high for 20 cycles (400 ns). While
       the detector is off, the tail holds env at vss, so tracking starts from below and a hold
       that has not settled reads low (see the note on the search that kept no code at ss_hot).
     - logic bench (sequence checks), startup bench from reset, detector bench from the disabled
       operating point
   * - R4
     - A model that keeps the carrier needs 0.2 to 0.5 million time points a search, so the
       200-sample Monte Carlo cannot finish in CI.
     - high
     - The model searches at envelope level and keeps its AC part for S21. Faults are aimed at
       short benches.
     - startup bench CPU time at typical (recorded in the README); the model and mc benches are
       not built yet
   * - R5
     - The mc command would run 200 samples while sign-off already runs it 200 times.
     - high
     - The mc command evaluates the one sample given by its seed.
     - not built yet (listed as pending)
   * - R6
     - A gate-to-load coupling of 0.02 gives S12 near -25 dB, and K falls to 0.85 at ff_cold for
       some codes.
     - medium
     - Couplings are held to \|k\| <= 0.005 (Lg-Ld) and <= 0.014 (Ls-Ld) by placement. The coil
       tool prints both and its tests check them.
     - coil tool output (k(lg,ld) = -0.00116, k(ls,ld) = -0.00110) and tests, tuning bench k_min
       over all codes with the detector on and off
   * - R7
     - At coil_rs 1.318 and 85 C the resistance of Lg rises about 1.5 times, so Lg costs about
       2 dB of noise figure at ss_hot.
     - medium
     - Lg noise budget 2.1 dB at ss_hot and a Q target of 12. The coil tool prints Q at ss_hot
       resistance and temperature too. By the coil tool, the Lg geometry reaches Q 10.1 at tt and
       8.6 at ss_hot, which misses the target (see the note on Lg quality factor).
     - startup bench nf_db at ss_hot, coil tool output
   * - C1
     - The rows for the extracted core can be judged on schematics. Nothing brings an extracted
       lna_core into the startup or tuning benches, so 0.25 pF of layout capacitance at d could
       push a corner that needs code 0 below the band while the rows still pass.
     - high
     - lna_core is the leaf cell of both sign-off configurations, with its layout key and
       parasitics "c", so every bench gets it from its extracted netlist. The benches include no
       copy of lna_core, and the startup bench stops when the sign-off netlist does not define it.
       signoff/core.toml holds DRC, LVS, extraction and the core's own peak_in_band row. The bias
       mirror is drawn too and listed the same way, so no row of osarel.toml is judged with a
       schematic block in it.
     - core.toml (drc, lvs, pex on both drawn cells, peak_in_band on the extracted core), the
       report's "extracted" status of every row of osarel.toml, tests/test_startup.py (netlist
       without lna_core)
   * - C2
     - The model agreement row would compare both sides at the model's code. A transistor search
       that picks another code and loses 0.8 dB would still report agreement.
     - high
     - The model bench runs the transistor start-up search itself at its corner and takes S21 at
       the code that it chose. The model side takes S21 at the code of the model's own search.
     - model bench (s21_err_db, with model_code and transistor_code printed beside it)
   * - F1
     - The skin ladder R1 || (R2 + L2) of each coil section added L2 (R1 / (R1 + R2))^2 on top of
       the Greenhouse self term, which already holds the bar's internal inductance. Lg read 5.7 %
       high at DC and 0.23 nH high at 2.44 GHz.
     - high
     - The coil tool subtracts the ladder's low-frequency inductance from each section's main
       inductor. Cex and Cfix were then re-centred at every corner. Narrow, tightly coupled
       spirals that the correction would leave without a passive inductance matrix are refused.
     - tests/test_coilgen.py (port L at 1 MHz equals the partial sum within 0.5 % for Lg, Ls, Ld
       and the tests' own spirals; the 8 um spiral is a listed expected failure), tuning and
       startup benches at the four corners
   * - F2
     - ngspice lowercases the d_cosim sim_args string, so the startup bench failed in any clone
       whose path held capitals ("Unable to open input file", done low).
     - high
     - The bench copies the compiled logic into its run folder and names it by a lowercase
       relative path. It checks that the logic exists before it starts, because ngspice can
       hang when Icarus does not load it.
     - tests/test_startup.py (the bench's own d_cosim line from Projects/Osarel)
   * - F3
     - The hold read 3.3 mV below env after a 1 dB step at typical (7.3 mV on the hold bench,
       12.7 mV at ss_hot), so a worse code could be kept.
     - high
     - The recharge of Cenv and Chold was limited by the ripple budget on Cenv, the hold
       switch's resistance and a pedestal that changed sign with corner. The follower now
       drives a 2.2 pF node with a 115 uA tail behind an rppd and Cenv ripple filter, the switch is
       larger, a full-size pMOS dummy and a 10 fF kick capacitor set the pedestal, and Chold
       equals Cenv at 1.45 pF. On the extracted core a kept code now samples for two cycles,
       so that ss_cold settles too, and the kick capacitor is 1.95 um square.
     - hold_track and hold_step rows (hold bench, 30 fixed-seed samples at tt),
       hold_track_corners and hold_step_corners rows (nominal devices, every corner)
   * - F4
     - The startup decks were Python strings inside the bench script.
     - medium
     - benches/startup holds three plain decks (search, all codes, small signal). run.py runs them
       in order and hands the chosen code on through a generated .param include.
     - startup bench at every corner, tests/test_startup.py (the decks include only startup.inc)
   * - F5
     - The detector tail took its gate from the stage diode of another length, so its current
       fell from 7.7 uA at tt to about 4 uA at ss_hot.
     - medium
     - The bias mirror copies iref into a 14 to 1 pMOS mirror that feeds a diode of the tail's
       own length. Each 1 um by 2 um unit of the tail then runs at 7.7 uA at tt, 6.8 uA at
       ss_hot, 6.4 uA at ss_cold and 8.8 uA at ff_cold (bias bench, schematic).
     - bias bench at every corner and crossing, hold and offset rows
   * - D1
     - The 10 fF kick capacitor's step scales with the supply while the MOS charges do not, so
       the hold error after a step ran from +0.7 mV (ss_cold) to +2.7 mV (ff with wcs passives),
       and one of 30 samples at ff_cold reached 3.003 mV against the 3 mV limit.
     - high
     - The kick capacitor was resized on the extracted core, whose wiring adds coupling of its
       own. The window of +0 to +3 mV still holds the corner spread (+0.18 mV at ss_cold to
       +2.11 mV at ff_cold, nominal devices) with little margin.
     - hold_track_corners and hold_step_corners rows (every corner), hold_track and hold_step
       rows (30 samples at tt), all on the extracted core
   * - D2
     - During a search the hold rose by 0.28 mV for each swap cycle at ff_cold, to +8.2 mV after
       28 codes (detector bench), because swap changed on the clock edge that ends a compare and
       the latch's reset kick landed on the other input.
     - high
     - The comparator delays swap by about 1.5 ns (rppd and cap_cmim) behind its reset. On the
       extracted core this was not enough (L2).
     - hold_search row (hold search bench, eight codes of compares, every corner)
   * - D3
     - Detector on against off moved the tank by 0.13 to 0.19 % against the plan's 0.1 %, from
       the wider follower's gate behind the larger Cc.
     - medium
     - None in this version. The tuning bench prints detector_shift_pct, and the drawn core gives
       0.02 to 0.05 % at the crossings (tuning bench, extracted).
     - tuning bench (detector_shift_pct at every corner)
   * - D4
     - The tail mirror's copy device runs at another VDS than the stage diode, so the detector
       tail moves from 94 to 136 uA over the corners, and the ripple at ff_cold reaches 1.03 mV
       at a 0.6 V tank swing.
     - low
     - The comment beside the copy device now gives its real spread. The ripple budget is met
       at the search's own tone level.
     - hold bench (env level and step at every corner)
   * - L1
     - On the first extracted core the comparator decided for its ina input at every compare,
       so the search kept code 0 at every corner. The clock track and spine ran beside ina and
       not beside inb (2.4 fF against 0.1 fF), which offset the latch by more than 25 mV.
     - high
     - The compared levels (env, hold, ina, inb) take the far tracks of every channel and the
       outermost spines. The clock coupling fell to 0.38 fF against 0.11 fF, and the offset
       bench on the extracted core at tt then read -3.0 mV with nominal devices.
     - offset bench and row, startup bench (function rows) on the extracted core
   * - L2
     - On the extracted core the hold still rose by 0.62 mV a code at tt, and the startup search
       kept code 0 at every corner. The reset kicks env up by about 11 mV for 10 to 15 ns, and the
       swap, 1.5 ns after the reset, carried that kicked level onto hold through the swap
       network.
     - high
     - The search logic moves swap a whole cycle after each compare (SETTLE_A and SETTLE_B), and
       only once a code, since each swap also shares the input's charge from env onto hold. A
       lost code moves on after SETTLE_B and a kept one samples for two cycles. The hold search
       bench gives -0.04 to +0.05 mV a code (extracted, four corners, clean-clone CI run).
     - logic bench (sequence checks), hold_search row, function_tt and function rows
   * - L3
     - The offset spread stayed near 5 mV however large the input pair, and in some samples both
       the straight and the swapped thresholds lay below zero (keep level down to -6.4 mV), so
       such a sample keeps worse codes. The gates settled through the minimum swap switches
       while the latch decided, and the switches' mismatch does not reverse with the swap.
     - high
     - About 5 kohm of rppd into each gate and 8 um input and cross-coupled pairs. The spread is
       3.0 mV on the schematic with the keep level above -2 mV. The resistors turn the gate
       wiring's asymmetry into a systematic offset of -4 to -6 mV on the extracted core, which
       widens the dead zone but keeps it positive.
     - comparator_offset row (offset bench, 30 samples at tt and ss_hot), function rows
   * - M1
     - The model's search kept codes up to 18 at ff_cold where the transistor search stopped at
       13, so its calibrated S21 lay 0.54 dB above the transistors'. A linear swing table let
       env rise 51 mV from code 1 to code 31 where the transistors' env rose 31 mV, because the
       stage compresses at the top codes.
     - high
     - The model bench refits the swing table and the follower's gain to env in the whole
       extracted circuit with the tone, at the codes of the smallest and largest swing, with the
       transistor search's 25 ps step.
     - model bench (s21_err_db at every corner), design note on the model search at ff_cold
   * - M2
     - The model search ran at the transistor search's reltol of 1e-3, plain and then damped
       trapezoidal. 2 and then 7 of the 200 Monte Carlo samples at ss_hot stopped on a time step
       too small while the comparator regenerated, so mc_cal had no figure for them, and the
       last code moved with the method, because 0.6 mV of Newton tolerance at env exceeds the
       margin on which a code is kept.
     - high
     - The model search keeps the sign-off header's Gear rule at reltol 1e-4. Every sample
       finishes, and the trapezoidal rule at 1e-4 gives the same nominal codes.
     - mc bench (mc_cal, 200 samples at ss_hot), model bench, design note on the model search

Review of the built specification
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 28 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G3
     - The search deck set the trapezoidal rule at reltol 1e-3 after the configuration's Gear rule
       at reltol 1e-4, and the later option won. At a 25 ps step the trapezoidal rule warps the
       carrier by about 1.2 %, and at ff_cold the search kept codes 6 and 14 where the header's
       numerics keep 6 and 12.
     - high
     - The deck runs the trapezoidal rule at an 18 ps step with xtrtol 7, which keeps the
       reference's codes at every corner. env minus hold stays within 0.79 to 1.6 mV of the
       reference, and 0.25 to 0.44 mV at 12.5 ps, outside the 0.1 mV aimed at, so that item
       stays in signoff/pending. With the converged search the transistors keep code 12 at
       ff_cold. The model's envelope run now takes the search's step, so that its swing law sees
       the carrier as the search does, and the model keeps 7 and 14 there in place of 8 and 18
       (note on the model search against the transistor search, Step of the envelope run).
     - convergence run at every corner (`make convergence`, note on the search numerics),
       tests/test_convergence.py, test_envelope_run_takes_the_search_numerics
       (tests/test_model.py), model bench at every corner
   * - G4
     - A Monte Carlo sample mixed dies. The kit draws mismatch per device in netlist order, and
       blocks.sp placed the bias mirror before the core where envelope.sp placed the core first,
       so vq and env with the tone came from different draws and the swing fit took up the
       difference (k spread 0.420 to 0.450 over three samples at ss_hot).
     - medium
     - Every deck of a sample reads one netlist less its shorted dummies, with the core before
       the mirror. envelope.sp reports vq before the tone, and the bench prints its offset from
       blocks.sp, which stays at the corner's level (sigma 0.07 mV, k 0.4285 to 0.4297). The
       comparator of the model search still takes the first draws of the seed.
     - test_decks_of_a_sample_see_one_vq and test_decks_in_two_orders_see_two_dies
       (tests/test_model.py), mc bench at ss_hot with 3 samples (design note on the model
       search's speed)
   * - G9
     - The flow's tests could not catch a swapped corner or a wrong pick. Their one timing log
       has setup worst at slow and hold worst at fast, and its violation counts only fall, so a
       reader that takes setup at slow only, hold at fast only and the least count passed all 13
       tests.
     - medium
     - A timing log with setup worst at fast and hold worst at slow, listed fast first, and a
       routing log whose count falls from 8 to 3 and rises to 5 at the end. Readers with either
       corner fixed or with the least count were run against the tests and failed.
     - tests/test_flow.py (test_slack_setup_worst_at_fast_hold_worst_at_slow,
       test_violations_rising_at_the_end)
   * - G10
     - The datasheet named peak_search as the IP's logic and had det_en rise on the first clock
       edge. The hardened block is osarel_logic, whose two-flop reset synchroniser releases
       peak_search on the second edge after rst_n rises, so the search takes its first step on
       the third.
     - low
     - The datasheet's parts list, port table and start-up sequence follow rtl/osarel_logic.sv.
       det_en and smp rise on the third edge, and done rises after the last code, on edge 210
       with no code kept and edge 303 with every code kept (4.18 to 6.06 us after rst_n rises).
     - logic bench (reset bench of osarel_logic: outputs held through both synchroniser edges,
       first step on the next), tests/test_logic.py (test_early_release_is_caught)
   * - G14
     - The noise figure counted the 50 ohm load's own noise, because the benches divided the
       total output noise, load included, by the source's part. A matched 3 dB pad read 6.12 dB
       instead of 3.08 dB at 27 C, and 6.71 dB instead of 3.48 dB at 85 C.
     - medium
     - The load's noise belongs to the next stage, so noise_figure subtracts the load
       resistor's spectrum (onoise_rload), which the startup bench and the datasheet's sweep
       now write and pass. A missing or garbled load spectrum, or one above the total, fails
       (see the note on the noise figure that counted the load's noise).
     - tests/test_rfmeas.py (test_pad_noise_figure_leaves_the_load_out, 3 dB and 10 dB pads at
       -20, 27 and 85 C within 0.05 dB of F = 1 + (L - 1) T / 290, and
       test_noise_figure_rejects), tests/test_startup.py and tests/test_datasheet.py (the load's
       part read and required)
   * - G12
     - CI spent about 24 000 CPU seconds: 10 200 s in eight extracted transistor searches,
       8 900 s in 200 model samples and about 3 000 s in the offset mismatch row. On two cores
       it could not finish within CI's limit of 120 minutes.
     - high
     - The transistor search runs at xtrtol 7 on the netlist less its shorted dummies, with
       fingers merged at nominal devices, and the model bench takes the startup bench's finished
       search of the same inputs. A Monte Carlo sample costs about 28 s in place of 45 s. The
       plain decks run on the trimmed netlist, the offset bench by successive approximation, and
       the hold and offset samples merge the stage's and bank's fingers, whose mismatch does not
       reach their figures. The clean-clone CI on two cores took 90.6 minutes and 10 737 CPU
       seconds, still above the budget of 10 000 s after the attempts listed in the README,
       which stays in signoff/pending. The preamplifier of G1 and the rows of G2 and G8 have
       since raised the clean-clone CI run of 12bef03 to 21 581 CPU seconds with six runs at
       once, about 18 000 s on two cores by the README's estimate.
     - clean-clone CI runs of cf838e2, b461da2 and 5934825 under `taskset -c 0,1` (README, Simulation
       time), tests/test_cpu_table.py, tests/test_startup.py (shared search),
       tests/test_plain.py (test_sampled_die_merges_only_the_named_devices), the reordered die
       of the note on the stage and bank fingers in the hold and offset samples
   * - G13
     - Every search log, transistor and model, printed "doAnalyses: Too many iterations without
       convergence" right after the stop on done_late, where a plain RC deck stopped the same way
       printed nothing of the kind, and no bench told whether the last step had failed.
     - medium
     - The line is the stop's own pause report. ngspice prints the message left behind by an
       earlier Newton failure that the step control had cured (the operating point's gmin
       stepping) in place of "pause requested". A run stopped early and one that went on had the
       same time points and bit-identical values up to the stop. tools/rfmeas.py now fails a run
       on any analysis report that does not follow a met stop condition (see the note on the
       report at the end of a stopped search).
     - tests/test_rfmeas.py (test_stop_condition_ends_a_cosim_run on a minimal d_cosim deck,
       test_report_after_a_met_stop_is_the_pause, test_report_without_a_met_stop_fails)
   * - G11
     - The coil tool refused a valid, tightly wound spiral (seven turns at 2 um spacing) with
       "inductance matrix without the skin ladders is not positive definite", because the whole
       low-frequency inductance of each skin ladder came off the self terms, where only the
       bar's internal inductance lies. The tests listed the narrow-line spirals as a miss.
     - medium
     - Each self term loses only its bar's internal inductance, and the rest comes off the
       coil's block as one rank-one term, which keeps the port inductance at 1 MHz equal to the
       partial sum. The shipped coils' port L and Q at 2.44 GHz moved by less than 0.03 % (see
       the note on coil models that read high at low frequency, Tight spirals).
     - tests/test_coilgen.py (the narrow spirals now pass; test_tight_spiral_matrix,
       test_tight_spiral_inductance_at_1mhz and test_tight_spiral_is_passive on seven-turn
       spirals of 4 to 14 um that the test builds, test_internal_inductance_of_a_thin_strip)
   * - G5
     - The input was never matched. On the extracted core Zin at 2.44 GHz was 22.6 to 33.7 ohm
       with +8.8 to +20 ohm of reactance, the S11 minima sat at 2.33 to 2.42 GHz, and worst S11
       was -8.07 dB at ff_cold. The RF pin had no ESD protection.
     - high
     - rfin carries the kit's diodevdd_2kv and diodevss_2kv from blocks/osarel.sp, and every
       configuration reads their model cards. Cex fell from 10.5 to 6 um, Lg rose to 9.56 nH and
       Ls to 0.55 nH (one turn of 300 um), so the input is matched through the pad and the
       diodes. The datasheet says that the diodes rely on the chip's supply clamp.
     - row s11_margin (worst S11 from 2.40 to 2.48 GHz at most -10 dB at every corner,
       startup bench)
   * - G6
     - At the chosen codes the gain peak left the band, and even the best code's peak lay 1.1 to
       2.2 % below 2.44 GHz, since the unmatched input tilted S21.
     - high
     - With the input matched the best code's peak lies within 0.29 % of 2.44 GHz. The chosen
       code's peak still lies 1 to 3 % above it, because S21 over the codes is flat at its top
       and the search stops below its keep level (see the note on the chosen code's gain peak
       off centre). The row stays open.
     - startup bench (cal_peak_err_pct), row cal_peak (signoff/pending), tuning bench
       (peak_err_pct)
   * - G7 (gain)
     - The 1 kohm across the tank took about 17 % of its conductance, about 1.6 dB of gain.
     - medium
     - The resistor is gone, and the output tap grew from 22 to 24 um, which keeps the drain
       swing at 6.5 times the source voltage at tt. With the input match, S21 at tt rose from
       15.2 to 16.4 dB at the chosen code at 4.35 mW (clean-clone CI run of 7815735).
     - rows s21_tt (at least 16 dB) and nf_tt (at most 2.0 dB) at tt, power_tt (at most
       4.5 mW), the stretch p1db row, tuning bench (code_margin, peak_in_band)
   * - G1
     - The search barely ran. It kept no code at ss_hot and one or two elsewhere, and ended 0.22
       to 0.88 dB below the best code, while the best single fixed code lost at most 0.31 dB. A
       keep needed env to lead hold by the comparator's offset, 2 to 6 mV with nominal devices,
       and env moved only 14 to 17 mV per dB.
     - high
     - A resistor-loaded pair between the swap network and the latch divides the latch's offset
       and the kicks that the wiring couples unequally onto its inputs, and keeps the kicks off
       env and hold. The compared tracks lie in mirror order over equal spans, 55 fF sit on each
       of the pair's drains, and the detector's coupling capacitor doubled, so the keep level at
       tt fell from 5.04 to 0.26 mV while env's slope rose from 16.2 to 21.6 mV/dB (see the note
       on the keep level set by the comparator's wiring). The pair is 16 um by 1 um, for
       its mismatch. The swap still rejects the offset, with no trim, and the sequence is
       unchanged. The clean-clone CI run of 12bef03 ended 0.04 to 0.17 dB below the best code,
       where the best single fixed code (19) loses up to 0.27 dB.
     - startup bench, row search_loss (at most 0.25 dB at every corner), offset bench
       (keep_mv), tools/fixed_code.py on the run's all-codes sweeps against the best fixed code
       (README, Results)
   * - G2
     - mc_cal could not fail at ss_hot, because 108 of 200 samples ended on code 0, which lies
       only 0.35 dB below the best code there.
     - high
     - The Monte Carlo also runs 50 samples at ff_cold, where code 0 loses about 2.2 dB, so a
       search that keeps nothing fails it. The mc bench prints each sample's kept codes, its
       chosen code and its best code. In the clean-clone CI run of 12bef03 all 50
       samples kept 4 to 11 codes and ended within 1 dB, 0.086 dB below the best code on
       average.
     - rows mc_ff (share within 1 dB at least 0.95) and mc_ff_loss (mean loss at most 0.3 dB),
       tests/test_model.py (kept codes read from the model's trace)
   * - G8
     - The hold rows had 0.18 mV of margin at ss_cold, ran mismatch at tt only, and the hold
       search held env equal to hold, so it could not see hold creeping toward a leading env.
     - medium
     - The hold rows keep 0.5 mV above zero, their mismatch samples run at tt and ss_cold, and
       the kick capacitor of the hold grew from 1.95 to 2.1 um for that floor. The hold search
       runs a second case with env held 5 mV above hold by a servo. Its creep row stays open:
       each code shares about 160 fF, most of it the preamplifier's gates, with the 1.45 pF
       hold (+2.8 to +3.3 mV in the clean-clone CI run of 12bef03), and larger hold capacitors
       slowed the detector at the slow corners (see the note on the hold creeping toward env).
     - rows hold_track and hold_step (tt and ss_cold, 30 samples), hold_track_corners,
       hold_step_corners, hold_search, hold_creep (signoff/pending)
   * - G15
     - The datasheet named no ground return, though its K figures assume vss on both ports'
       ground, and did not say where iref's 100 kohm goes.
     - low
     - The datasheet now names both.
     - none (documents only)
