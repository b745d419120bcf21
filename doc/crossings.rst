Crossings
=========

Each block's shortest bench was run once at the crossings of the supply and temperature ranges
that the sign-off corners do not visit, with ``make crossings`` (configuration
crossings/crossings.toml, outside CI). lna_core is taken from its extracted layout and the bias
mirror from its schematic.

.. list-table:: Crossing corners
   :header-rows: 1

   * - Name
     - Process
     - Supply
     - Temperature
     - Passives, coil_rs
   * - ss_cold
     - ss
     - 1.08 V
     - -20 C
     - wcs, 1.318
   * - ff_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs, 0.682
   * - ss_passive_bcs
     - ss
     - 1.08 V
     - 85 C
     - bcs, 0.682
   * - ff_passive_wcs
     - ff
     - 1.32 V
     - -20 C
     - wcs, 1.318

Final design
------------

These runs were made on the design as it lands (extracted core, re-centred bank).

.. list-table::
   :header-rows: 1

   * - Bench
     - ss_cold
     - ff_hot_low
     - ss_passive_bcs
     - ff_passive_wcs
   * - bias: stage current, tail unit current
     - 2.94 mA, 6.41 uA
     - 3.64 mA, 8.11 uA
     - 3.13 mA, 6.79 uA
     - 3.81 mA, 8.77 uA
   * - bank: code 0 to 31, mean step, worst DNL, least Q
     - 225 to 828 fF, 19.4 fF, 0.32 LSB, 15.1
     - 195 to 682 fF, 15.7 fF, 0.41 LSB, 11.8
     - 196 to 681 fF, 15.6 fF, 0.42 LSB, 12.1
     - 222 to 829 fF, 19.6 fF, 0.30 LSB, 15.8
   * - stage at code 16: supply current, S21, S11
     - 3.00 mA, 14.9 dB, -9.2 dB
     - 3.78 mA, 14.9 dB, -8.9 dB
     - 3.21 mA, 14.3 dB, -9.1 dB
     - 4.00 mA, 15.9 dB, -9.3 dB
   * - hold: error after tracking, after a 1 dB step
     - -1.06 mV, -2.05 mV
     - +0.33 mV, +0.33 mV
     - -0.02 mV, -0.06 mV
     - +0.32 mV, +0.11 mV
   * - hold search: error after eight codes
     - +2.22 mV
     - not reached
     - not reached
     - not reached

The hold reads low at ss_cold and near zero at the other crossings, as at the sign-off corners on
the extracted core. These misses are the hold_track and hold_step rows on the pending list. The
remaining runs of the final design (hold search, offset, comparator, tuning and power) had not
finished when this table was written.

Earlier design
--------------

A first pass ran while the comparator's layout still coupled its clock to one input and while the
bank was centred for the coil models before their correction. Its results that the later changes
do not touch are kept here, the others are recorded as they came out.

.. list-table::
   :header-rows: 1

   * - Bench
     - ss_cold
     - ff_hot_low
     - ss_passive_bcs
     - ff_passive_wcs
   * - power, detector off
     - 3.34 mW
     - 4.12 mW
     - 3.56 mW
     - 5.26 mW
   * - comparator bench (schematic): offset, swapped offset, decision time
     - 0.01 mV, -0.01 mV, 1.7 ns
     - 0.05 mV, 0.02 mV, 0.9 ns
     - 0.03 mV, -0.02 mV, 1.5 ns
     - 0.06 mV, 0.00 mV, 0.6 ns
   * - tuning, bank before re-centring: peak distance, best code
     - 0.15 %, 16
     - 1.16 %, 31 (missed)
     - 1.67 %, 31 (missed)
     - 0.10 %, 15
   * - offset, drawn comparator before its clock was moved
     - failed, no threshold in the ramp
     - failed, no threshold in the ramp
     - failed, no threshold in the ramp
     - failed, no threshold in the ramp

The tuning misses came from a bank centred 9 codes too low, which the re-centred bank of the final
design corrects at the sign-off corners (best codes 6 to 27). The offset failures were the drawn
comparator deciding for one input at every compare (row L1 of the design review). Both are to be
rerun on the final design, and the crossing row stays on the pending list until they are.
