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

Design with the matched input
-----------------------------

These runs were made on the circuit of d6b7c77, with the ESD diodes on rfin, Cex at 6 um, the
output tap at 24 um and no resistor across the tank, the coils of that commit and the kick
capacitor at 2.1 um, two at a time beside a CI run. The offset and comparator rows are with
the preamplifier.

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
     - 195 to 798 fF, 19.4 fF, 0.32 LSB, 13.1
     - 171 to 657 fF, 15.7 fF, 0.41 LSB, 10.3
     - 172 to 657 fF, 15.6 fF, 0.42 LSB, 10.6
     - 192 to 800 fF, 19.6 fF, 0.30 LSB, 13.6
   * - stage at code 16: supply current, S21, S11, supply impedance
     - 2.99 mA, 15.9 dB, -16.8 dB, 0.61 ohm
     - 3.77 mA, 16.3 dB, -12.8 dB, 0.71 ohm
     - 3.26 mA, 15.7 dB, -11.9 dB, 0.71 ohm
     - 4.02 mA, 16.8 dB, -19.2 dB, 0.61 ohm
   * - tuning: peak distance, best code, least K
     - 0.05 %, 9, 2.37
     - 0.14 %, 23, 1.87
     - 0.02 %, 25, 2.00
     - 0.30 %, 8, 2.14
   * - power, detector off
     - 3.33 mW
     - 4.11 mW
     - 3.61 mW
     - 5.29 mW
   * - hold: error after tracking, after a 1 dB step
     - +1.00 mV, +1.41 mV
     - +2.15 mV, +2.43 mV
     - +2.11 mV, +2.53 mV
     - +2.40 mV, +2.67 mV
   * - hold search: error after eight codes, drift over eight codes with env 5 mV above hold
     - +0.59 mV, +2.95 mV
     - +0.71 mV, +3.21 mV
     - +0.97 mV, +3.20 mV
     - +0.87 mV, +2.95 mV
   * - offset (nominal devices): signed offset, keep level
     - +0.10 mV, 0.32 mV
     - -0.68 mV, 0.12 mV
     - +0.13 mV, 0.06 mV
     - -0.49 mV, 0.68 mV
   * - comparator bench (schematic): offset, swapped offset, decision time
     - -0.13 mV, 0.13 mV, 1.1 ns
     - -0.24 mV, 0.23 mV, 0.9 ns
     - -0.31 mV, 0.27 mV, 1.2 ns
     - -0.10 mV, 0.09 mV, 0.5 ns

Every block works at every crossing. The best codes lie between 8 and 25, inside the range of 3
to 28, the hold error stays between 0.5 and 3 mV, and the drift of the hold over eight codes stays near 3 mV,
as at the sign-off corners (Hold creeping toward env through the swap network). The least K falls
to 1.87 at ff_hot_low, since the tank no longer carries the resistor.

Design before the input match
-----------------------------

These runs were made on the design as it lands (extracted core with the 5 kohm comparator gate
resistors and the 1.95 um kick capacitor, once-a-code swap in the hold search and offset decks).
The tuning run at ss_cold is from the configuration with the 1 Tohm node shunt; without it the
run stopped at the 30-minute limit, because every operating point fell back to a transient run.
The other runs came before the shunt, which changes none of their operating points.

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
     - 3.78 mA, 14.9 dB, -8.8 dB
     - 3.21 mA, 14.4 dB, -9.0 dB
     - 4.00 mA, 15.9 dB, -9.2 dB
   * - tuning: peak distance, best code, least K
     - 0.15 %, 7, 3.63
     - 0.09 %, 24, 2.77
     - 0.12 %, 26, 3.10
     - 0.04 %, 6, 3.11
   * - power, detector off
     - 3.34 mW
     - 4.12 mW
     - 3.56 mW
     - 5.26 mW
   * - hold: error after tracking, after a 1 dB step
     - +0.18 mV, +0.59 mV
     - +1.54 mV, +1.81 mV
     - +1.21 mV, +1.58 mV
     - +1.83 mV, +2.11 mV
   * - hold search: error after eight codes, change a code
     - +0.53 mV, +0.04 mV
     - +1.39 mV, -0.02 mV
     - +1.31 mV, +0.01 mV
     - +1.68 mV, -0.02 mV
   * - offset (nominal devices): signed offset, keep level
     - -1.15 mV, 4.79 mV
     - -5.59 mV, 5.38 mV
     - -2.06 mV, 2.36 mV
     - -7.05 mV, 6.76 mV
   * - comparator bench (schematic): offset, swapped offset, decision time
     - 0.03 mV, -0.04 mV, 2.0 ns
     - 0.05 mV, 0.02 mV, 1.1 ns
     - 0.04 mV, 0.03 mV, 1.7 ns
     - 0.04 mV, 0.02 mV, 0.7 ns

Every block works at every crossing. Every best code lies at least 5 codes inside the range, the
hold error stays between 0 and 3 mV, and the keep level stays positive. The systematic offset of
the drawn comparator (-1 to -7 mV) widens the dead zone most at the fast corners with low
temperature or low supply.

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

The tuning misses came from a bank centred 9 codes too low, which the re-centred bank of the later
design corrects. The offset failures were the drawn comparator deciding for one input at every
compare (row L1 of the design review). Both were rerun on the final design, in the table above.
