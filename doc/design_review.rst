cockcrowref design review
=========================

The architecture (cockcrowref architecture) was reviewed before design by reviewers who saw only
the specification and the architecture. The first cut was then reviewed from the waveforms and
netlists of its sign-off run, and the second table keeps those findings. Each row gives the failing
case, what was done, and the run that shows it now. "Full run" is ``signoff run
signoff/cockcrowref.toml`` with 20 mismatch samples at each corner on the extracted core, amplifier
and trim (the README names its date and commit), and "corners" is ``make corners``, every bench at
each corner without mismatch.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Run and figure
   * - The SiGe npn VBE falls only 1.44 mV/K, so the zero-slope point sits near 525 mV and R1/R0 = 9 drifts 414 ppm/C
     - blocking
     - R1/R0 and R3/R1 from the kit's VBE(T); R3/R1 = 23/40 in whole resistor units, set by temperature sweeps of the whole circuit
     - trim bench: 5.3 to 38.1 ppm/C after trim over 60 samples (full run)
   * - AO cannot both slew and be the dominant pole: 2 to 20 us at slow_cold
     - blocking
     - small C_AO (0.1 pF), a Miller capacitor of 74 fF for the loop, a 24 mV built-in offset, and the common-mode step at enable carries AO to the driver's threshold in 0.3 us
     - startup bench: 1.90 to 2.78 us after enable, worst at slow_cold (full run)
   * - Poles near the crossover leave 2 to 47 degrees at 1 MHz, and the loop rings at fast_hot
     - blocking
     - small fast master, degenerated copies, C2A at B, Miller capacitor OUT to INN, tap ratio kept near 0.62
     - loop bench: 52.2 to 64.2 degrees, worst at fast_hot (full run)
   * - PSRR is lost through unequal copies
     - blocking
     - A, B and VC are the same degenerated 12/4 um unit
     - psrr bench: 53.8 dB worst of 60 (full run)
   * - The triode tail moves the built-in offset with VDD
     - serious
     - pair in deep weak inversion (gm/ID 26, 0.7 um), weak-inversion load, and a resistor tail whose current follows VDD half as much
     - psrr bench: amplifier input sensitivity 48 to 190 uV/V without mismatch, highest at fast_hot (corners, extracted)
   * - The coefficient budget does not close
     - serious
     - closed by sensitivity, device by device (``doc/error_budget.rst``); copies degenerated, larger offset, wider dividers
     - trim bench: 38.1 ppm/C worst of 60 (full run)
   * - The trim residue exceeds 1.8 mV
     - serious
     - full law with the VT ln g term, error put mostly on B, 4 and 32 npn units
     - trim bench: 599.26 to 600.59 mV in all 60 runs (full run)
   * - The buffer slews longer than budgeted
     - minor
     - buffer tail of 4 uA on 35 kohm, saturated at slow_cold; 160/1 um pair
     - startup bench: 1.90 to 2.78 us; buffer margin 71.4 degrees or more (full run)

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Run and figure
   * - VREF peaks about 250 mV above its final value after every enable and 35 to 260 mV above it on the supply ramp, biasing the radio's mirrors for half a microsecond
     - serious
     - printed as overshoot_mv by the startup and powerup benches, with stretch rows overshoot_enable and overshoot_supply at 30 mV; a capacitor on VC removes it but breaks 3 us at slow_cold, so it was not taken
     - not met: 195 to 271 mV after enable, 63 to 87 mV on the ramp (full run)
   * - The amplifier's tail node floats near 0.47 V in power-down, and a start-up from another history is slower
     - serious
     - ENB switches hold the amplifier's TAIL and the buffer's TAIL and D as well; a table of every inner node in power-down is in the design notes
     - ``make pdnodes``: every node within 0.1 mV of a rail at the three corners (schematic); startup bench enables after 1 and 10 us gaps
   * - VREF lags the supply ramp by about 70 mV, leaving 0.08 us of margin at fast_hot
     - serious
     - path found: the pair's gate-to-well capacitance with its bulk at VDD, unequal on the two sides; balance fingers remove the difference, which had held the core off; a source-tied bulk fails headroom and start-up (failure note), so part of the common part is made up by 75 fF from VDD to VC
     - powerup bench: ramp_lag_mv 12.1 to 13.9 mV at tt and fast_hot (at slow_cold the core starts late and overshoots, -76 to -83 mV); start-up after the ramp 2.67 to 2.68 us at fast_hot, 1.16 to 1.98 us elsewhere (full run)
   * - A reference resting at 0.35 V in a false state passes the powerup bench
     - serious
     - the powerup deck powers down after the ramp and enables again, and fails when the two final values differ by more than 1 mV
     - powerup bench: reenable_mv under 0.07 mV (full run); tests/test_figures.py refuses a 0.35 V state in either order
   * - The mismatch split by kind does not add up
     - serious
     - replaced by an error budget by sensitivity, one device at a time, scaled by the kit's sigma and checked against the drawn samples
     - ``make budget``: ``doc/error_budget.rst``
   * - All rows run on the schematic, so the extracted core is never held to the specification
     - serious
     - the core, amplifier and trim are drawn, with their own configurations of kind analog, and the models configuration simulates their extracted netlists
     - ``signoff run`` on the four configurations

The review of the plan also suggested a diode-connected replica of the driver in place of AO's
pull-down, to hold AO near its threshold through short sleeps. It was not taken, because the resets
already make a start after a 1 us gap as fast as one from a settled power-down.

Cases found in simulation that neither review named:

- The extracted pair carries less gate-to-drain overlap than the schematic, and that overlap had
  been part of the loop's compensation: the margin fell from 58 to 31 degrees at typical on the
  extracted layout until a drawn Miller capacitor replaced it (design notes, loop stability).
- On the extracted core the Sparse solver took over a hundred times longer than KLU, because the
  coupling capacitors fill its matrix in; every bench but noise now runs KLU.
- The kit's gate-length mismatch, 3 nm per device, is the largest single term of the budget in the
  0.7 um pair (``doc/error_budget.rst``).
- In the first floorplan of the core, B's channel tracks ran 0.5 um from TA, MIRG and the copy
  sources. The coupling left a late ringing peak of VREF just outside the 1 mV band at slow_cold
  (2.978 us of 3) and the core loop at 45.5 degrees at fast_hot. A and B's tracks now keep 1.4 um
  from their neighbours (failure note).
- A largest time step of 50 ns, tried to shorten CI, read the settle time at slow_cold 90 ns late;
  the decks keep 10 ns steps and run at reltol 1e-3 (failure note).
- The planted pair fault voided its run instead of failing function_typical, because the figure
  script refused an output outside 0.3 to 0.9 V; it now gives that output as the figure (failure
  note).
- At the crossings of the specification's ranges, start-up after the ramp misses 3 us at
  fast_slow_passives (3.061 us) and meets it at cold_high with 26 ns to spare, set by the step at the
  end of the ramp; listed, not mended (design notes, crossed corners).
