cockcrowref design review
=========================

The architecture (cockcrowref architecture) was reviewed before design by reviewers who saw only
the specification and the architecture, and a second reading of it followed. The table keeps each failing case, what was done, and the
run that shows it now. Figures are from the schematic netlists. "Full run" is
``signoff run signoff/cockcrowref.toml`` with 20 mismatch samples at each corner (the README names
its date and commit), and "corners" is ``make corners``, every bench at each corner without
mismatch.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Run and figure
   * - The SiGe npn VBE falls only 1.44 mV/K, so the zero-slope point sits near 525 mV and R1/R0 = 9 drifts 414 ppm/C
     - blocking
     - R1/R0 and R3/R1 from the kit's VBE(T); R0 and R3 then set by a temperature sweep of the whole circuit
     - trim bench: 5.1 to 8.0 ppm/C after trim at the three corners (corners); with mismatch up to 153 ppm/C, open (see below)
   * - AO cannot both slew and be the dominant pole: 2 to 20 us at slow_cold
     - blocking
     - small C_AO and C_D (0.2 pF each), driver degeneration for G = 0.27, and the common-mode step carries AO to the driver's threshold
     - startup bench at slow_cold: 2.45 us (corners), 2.53 us worst of 20 samples (full run)
   * - Poles near the crossover leave 2 to 47 degrees at 1 MHz, and the loop rings at fast_hot
     - blocking
     - master of 3 units, unit copies, separate buffer tail, no capacitor on the A side, C2A at a third of a flat divider on the B side
     - loop bench: 52.6 to 53.9 degrees, worst at slow_cold (corners and full run)
   * - PSRR is lost through unequal copies
     - blocking
     - A, B and VC are the same 4/4 um unit
     - psrr bench: 45.3 dB at typical (corners); 36.9 dB worst with mismatch, open
   * - The triode tail moves the built-in offset with VDD
     - serious
     - pair in weak inversion (gm/ID 26); the larger term turned out to be D moving with the tail current, cut by a 10 kohm load degeneration and a 1.4 um pair
     - psrr bench, amplifier input sensitivity at slow_cold: 644 uV/V (corners)
   * - The coefficient budget does not close
     - serious
     - not closed: copy mismatch of about 0.7 % per unit is a non-PTAT error that the PTAT trim turns into slope
     - trim bench: 24 of 60 samples over 80 ppm/C, worst 153 ppm/C (full run); open
   * - The trim residue exceeds 1.8 mV
     - serious
     - full law with the VT ln g term, error put mostly on B, 4 and 32 npn units
     - trim bench: 599.22 to 601.25 mV in all 60 runs (full run); model tests at both ends of the reach
   * - The buffer slews longer than budgeted
     - minor
     - buffer tail of 4.2 units (5.5 uA), 80/1 um pair with bulk at source
     - startup bench: 1.67 to 2.45 us (corners); buffer margin 68.9 degrees or more
   * - Re-enable after a short power-down is slow, because the load's diode node keeps its charge
     - serious
     - D, A and B are emptied by ENB switches (the first cut left B charged and took 5.6 us after a 1 us gap at slow_cold)
     - startup bench enables three times: 2.43 us after a 1 us gap at slow_cold (corners)
   * - All rows run on the schematic, so the extracted core is never held to the specification
     - serious
     - not built yet: configurations of kind analog come with the drawn core, amplifier and trim, and the benches must then fail without fresh extracted netlists
     - listed as analog_configurations in signoff/pending

The review also suggested a diode-connected replica of the driver in place of AO's pull-down, to
hold AO near its threshold through short sleeps. It was not taken, because the reset of D, A and B
already brings the 1 us re-enable within 0.02 us of the first one.

Two cases were found in simulation that the review did not name:

- On a slow supply ramp the A and B copies run in weak inversion, and their mismatch can cancel the
  built-in offset at a current near 0.1 uA. Sample 10 at slow_cold rests there for 5 us (power-up
  bench, full run, 7.41 us). It is open in the pending list.
- The copy mismatch that spoils the coefficient also spreads the untrimmed output to 580.6 to
  620.8 mV (trim bench at mid-code, full run), against the plus or minus 30 mV budgeted in cockcrowref
  architecture (section Budgets).
