cockcrowref design review
=========================

The architecture (cockcrowref architecture) was reviewed before design by reviewers who saw only
the specification and the architecture. The first cut was then reviewed from the waveforms and
netlists of its sign-off run, and the second table keeps those findings. Each row gives the failing
case, what was done, and the run that shows it now. "Full run" is ``signoff run
signoff/cockcrowref.toml`` of commit c4dc18a, with 20 mismatch samples at each corner on the
extracted core, amplifier and trim, and "corners" is ``make corners``, every bench at each corner
without mismatch. Row 13 of the third review and every row of the last one name their own runs.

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
     - trim bench: 5.0 to 56.0 ppm/C after trim over 60 samples (full run)
   * - AO cannot both slew and be the dominant pole: 2 to 20 us at slow_cold
     - blocking
     - small C_AO (0.1 pF), a Miller capacitor of 74 fF for the loop, a 24 mV built-in offset, and the common-mode step at enable carries AO to the driver's threshold in 0.3 us
     - startup bench: 1.36 to 2.50 us after enable, worst at slow_cold (full run)
   * - Poles near the crossover leave 2 to 47 degrees at 1 MHz, and the loop rings at fast_hot
     - blocking
     - small fast master, degenerated copies, C2A at B, Miller capacitor OUT to INN, tap ratio kept near 0.62
     - loop bench: 52.2 to 63.6 degrees, worst at fast_hot (full run)
   * - PSRR is lost through unequal copies
     - blocking
     - A, B and VC are the same degenerated 12/4 um unit
     - psrr bench: 49.1 dB worst of 60 (full run)
   * - The triode tail moves the built-in offset with VDD
     - serious
     - pair in deep weak inversion (gm/ID 26, 0.7 um), weak-inversion load, and a resistor tail whose current follows VDD half as much
     - psrr bench: amplifier input sensitivity 48 to 190 uV/V without mismatch, highest at fast_hot (corners, extracted)
   * - The coefficient budget does not close
     - serious
     - closed by sensitivity, device by device (``doc/error_budget.rst``); copies degenerated, larger offset, wider dividers
     - trim bench: 56.0 ppm/C worst of 60 (full run)
   * - The trim residue exceeds 1.8 mV
     - serious
     - full law with the VT ln g term, error put mostly on B, 4 and 32 npn units
     - trim bench: 599.32 to 600.70 mV in all 60 runs (full run)
   * - The buffer slews longer than budgeted
     - minor
     - buffer tail of 4 uA on 35 kohm, saturated at slow_cold; 160/1 um pair
     - startup bench: 1.36 to 2.50 us; buffer margin 73.7 degrees or more (full run)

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
     - after enable not met, 131 to 241 mV; on the ramp 15 to 26 mV, met and binding (full run); the review of the next step, below, has the rest
   * - The amplifier's tail node floats near 0.47 V in power-down, and a start-up from another history is slower
     - serious
     - ENB switches hold the amplifier's TAIL and the buffer's TAIL and D as well; a table of every inner node in power-down is in the design notes
     - ``make pdnodes``: every node within 0.1 mV of a rail at the three corners (schematic); startup bench enables after 1 and 10 us gaps
   * - VREF lags the supply ramp by about 70 mV, leaving 0.08 us of margin at fast_hot
     - serious
     - path found: the pair's gate-to-well capacitance with its bulk at VDD, unequal on the two sides; balance fingers remove the difference, which had held the core off; a source-tied bulk fails headroom and start-up (failure note), so part of the common part is made up by CV from VDD to VC (75 fF then, 52 fF now)
     - powerup bench: ramp_lag_mv 13.9 to 15.4 mV at tt and fast_hot (at slow_cold the core starts late, -11.1 to -1.9 mV); start-up after the ramp 2.55 to 2.56 us at fast_hot, 1.12 to 1.90 us elsewhere (full run)
   * - A reference resting at 0.35 V in a false state passes the powerup bench
     - serious
     - the powerup deck powers down after the ramp and enables again, and fails when the two final values differ by more than 1 mV
     - powerup bench: reenable_mv under 0.05 mV (full run); tests/test_figures.py refuses a 0.35 V state in either order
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

Review of the next step: a clean wake-up
----------------------------------------

With the specification met, the plan's next step (a wake-up without overshoot, and the whole macro
drawn) was reviewed again with the netlists and the measured figures, and the waveforms of the full
run were read at tt and slow_cold. The first five rows are that review's findings, the others what
the waveforms showed. "Full run" here is the sign-off run of commit c4dc18a, on the design of
this step.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Run and figure
   * - An AO clamp tight enough for 30 mV at VREF still conducts at the working level, and its leak is an offset at the taps that drifts with the tail
     - blocking for that remedy
     - no clamp on AO's working range; the limiter is an NMOS diode from AO to MIRG that conducts only when the driver is in triode, 0.56 V or more above the settled AO - MIRG; its settled current and its share of VREF are printed at -20 and 85 C and held by project rows; a wider limiter cost PSRR at 1 kHz and was not taken (failure note)
     - limiter bench: 0.17 nA and 24 uV at most (slow_cold, -20 C), under 0.01 nA elsewhere; trim bench: 56.0 ppm/C worst of 60 with the limiter in place (full run)
   * - Rejection of 20 dB at 1 MHz and the ramp start-up at 1.98 V pull CV both ways
     - blocking
     - the 15 % margin is held on start-up after enable only; the ramp row keeps 3 us at every crossing, with CV at 52 fF; the psrr bench prints the rejection at 1 MHz, at 20.8 MHz and the least value; CV was found not to set the dip near 1 MHz (design notes, supply rejection)
     - psrr bench: -3.3 to -5.5 dB least, 32 to 34 dB at 20.8 MHz (full run, stretch row not met); make crossed: ramp start-up 2.963 us worst
   * - A fixed limit on the VC copy's current cannot track the corners, and a filter on its gate to VSS is a supply path
     - serious
     - neither was built; the low-pass in this step is on the buffer's second tail half, its capacitor referred to VDD
     - pdnodes: the filter node BG at VDD in power-down; psrr bench as above
   * - Meeting the overshoot budget breaks the model's agreement
     - serious
     - the model's rise stage takes the buffer's two tail halves and the filter's time constant from the buffer deck, and its settling stage starts from VC's burst with AO at its upper limit (the amplifier's, or the limiter's turn-on from the enable deck) instead of from the whole output; the overshoot after enable was not cut, so the agreement was not at risk
     - model bench: 7.1 % at tt; the buffer fault reads 3.66 / 4.81 / 3.27 us in the model and is caught (full run)
   * - The whole macro does not fit 70,000 um2, and the leaf rows never see the wiring between blocks
     - serious
     - the buffer and the enable are drawn and signed off on their own; a floorplan sketch set the macro at 363.0 x 244.8 um (88,876 um2, 11 % over the estimate, because the trim's 131 um sets the column's width), with the buffer turned a quarter to fit the core's height; p-tie guard rings around the npn array and the amplifier's pair; the macro's own configuration runs start-up after enable, start-up after the ramp and PSRR at 1 kHz on the whole macro extracted flat at the three corners, with its DRC, LVS and LEF check; the models configuration simulates all five blocks extracted
     - ``signoff run signoff/cockcrowref_macro.toml`` of commit 9a7d29e: start-up 1.40 to 2.48 us after enable and 1.16 to 2.57 us after the ramp, PSRR at 1 kHz 55.7 dB at worst, DRC, LVS and the LEF check passed; ``signoff run signoff/cockcrowref.toml`` of the same commit, all five blocks extracted: every locked row met, and the new draws put one slow_cold sample at 2.603 us against the 2.55 us margin row (failure note, start-up margin after the buffer and the enable were drawn)
   * - After enable AO winds up about 0.3 V while A and B charge, MIRG dips 0.1 to 0.3 V, and the copies give 1.4 to 1.8 times their final current; VC peaks 0.8 to 1.0 V and VREF 195 to 271 mV above its final value
     - serious
     - three attempts met 30 mV at the cost of a locked row at the crossings or of 3 us at slow_cold (attempts note); the limiter and the buffer's filtered half cut it at slow_cold and fast_hot; not met
     - startup bench: 131 to 241 mV (full run); overshoot_enable stays a stretch row
   * - The radio's mirror gates carry up to 21 times their settled current at tt and 56 times at slow_cold at the peak
     - serious
     - printed by the startup bench beside the overshoot (mirror_peak_ratio) and in the datasheet
     - startup bench: 15 to 19 at tt, 19 to 36 at slow_cold, 4.7 to 5.2 at fast_hot (full run)
   * - After a supply dip to 1.2 V VREF overshoots 77 to 370 mV and settles 3.7 us after the supply is back at fast_hot
     - serious
     - dip bench with rows for the overshoot, the recovery and the output against its value before the dip; after this step's changes the core no longer collapses and restarts
     - dip bench: recovery 2.20 us worst and shift under 2 uV, met and binding; overshoot 36 to 399 mV, not met (full run)
   * - PSRR falls to -0.8 to -2.8 dB near 1 MHz, at the core loop's crossover
     - serious
     - traced by scratch runs to the amplifier's n-well and tail path from the supply, reaching AO where the loop cannot correct it; not mended
     - psrr bench as above; design notes, supply rejection
   * - Start-up after the ramp takes 3.061 us at fast_slow_passives
     - blocking
     - a faster buffer (two tail halves, 6.7 uA) and CV at 52 fF; the step at the ramp's end is unchanged and the margin is 37 ns (failure note)
     - make crossed: 2.963 us at fast_slow_passives, 2.960 us at cold_high
   * - Start-up margins of 7 % after enable and 11 % after the ramp, and 52.2 degrees on the core loop
     - minor
     - project row of 2.55 us after enable, met with the faster buffer; the ramp keeps the locked 3 us
     - startup bench: 2.50 us worst (full run); loop bench: 52.2 degrees at fast_hot

Review of the second wake-up design
-----------------------------------

The step "a wake-up without overshoot, second design" was reviewed once more with the netlists,
the design notes and the attempts note, and the waveforms of AO, MIRG, A, B, TA, TB, VC and VREF
after enable were read at slow_cold and tt from scratch copies of the startup deck. The first five
rows are that review's findings, the others what the waveforms and the records showed. "Sign-off
run" here is ``signoff run signoff/cockcrowref.toml`` of commit 479f716, with 20 mismatch samples
at each corner on all five blocks extracted, and "scratch" marks the copies that the attempts note
describes.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Run and figure
   * - A limiter on AO tight enough to hold the copies within 5 % carries about 0.43 uA settled, which costs PSRR at 1 kHz and the trimmed coefficient
     - blocking for that remedy
     - no limiter tighter than the wake-up step's; a second limiter switched out by the soft start's SS was tried and moved nothing, because the burst at slow_cold is set by the driver's range, not by the limiter (attempts note)
     - limiter bench: 0.17 nA and 24 uV at most (slow_cold, -20 C); psrr bench: PSRR at 1 kHz 47.0 dB worst of 60, against 49.1 dB in the wake-up step's run of 9a7d29e; trim bench: 38.4 ppm/C worst of 60, against 49.1 ppm/C in the run of 9a7d29e (sign-off run)
   * - A crossover of 1.3 MHz at slow_cold would leave fast_hot under 45 degrees with B's pole near 1 MHz
     - blocking
     - the crossover window was not moved: a tail of 1.36 times the current and half of C_AO left VC's recovery at slow_cold at 2.41 to 2.43 us, because that recovery follows B's own time constant and the taps' lag behind B, not the amplifier's speed (design notes, start-up sequence; attempts note)
     - loop bench: core margin 53.0 to 63.7 degrees, crossover 0.72 / 1.02 / 1.32 MHz at slow_cold / tt / fast_hot (sign-off run)
   * - Doubling the resistor tail for slow_cold breaks the typical current budget, and a tail from MIRG cost 30 degrees
     - serious
     - the amplifier's tail is unchanged; the soft start adds no current, so the budget stays copies 3.83, driver and master 4.06, amplifier 4.07 and buffer 6.74 uA at tt on the schematic
     - supply current 18.59 uA at tt (sign-off run)
   * - Holding VREF back at all times breaks the ramp crossings at 1.98 V
     - serious
     - the soft start acts only from ENB: SS is reset to VDD while EN is low and falls through 2 Mohm after enable, and the switches carry the whole tail about 2 us after enable; through a ramp and a dip EN stays high and SS at VSS
     - make crossed: ramp start-up 2.948 us at most, against 2.963 us before; powerup bench: 1.12 to 2.55 us and 16 to 27 mV of overshoot over 60 samples (sign-off run)
   * - A limit that tracks the core's state has nothing to track at enable or after a dip
     - serious
     - the soft start holds no core state; it runs from ENB alone, so it is the same from zero current, and it stays released through a dip; the second tail half's filter on MIRG carries the buffer through the core's collapse after the dip (failure note, buffer without current after a dip)
     - startup bench at slow_cold: 2.47 to 2.78 us; dip bench: recovery 1.17 to 2.07 us and output shift under 0.3 uV (sign-off run)
   * - When the slew ends AO stands 0.14 V above its working level at slow_cold, MIRG 75 mV below its own, and the copies carry 25 % more than their final current; B overshoots by 30 to 40 mV
     - serious
     - not changed; the soft start keeps that burst off VREF (design notes, start-up sequence and soft start)
     - startup bench: VREF 0 to 0.64 mV at tt and fast_hot and 30.6 to 39.5 mV at slow_cold, against 129 to 242 mV above its final value after enable, mirror peak 1.0 to 3.2, against 4.8 to 31 times the settled current (sign-off run)
   * - VC decays from its peak at the core loop's own rate and is within 1 mV only 2.45 to 2.7 us after enable at slow_cold
     - serious
     - five changes tried on the recovery at slow_cold, none moved it (attempts note); the start-up at slow_cold is VC's recovery plus the buffer's closing after the release
     - startup bench: 1.79 to 2.78 us over 60 samples (sign-off run); startup_enable_margin missed on 17 of the 20 slow_cold samples, on the pending list
   * - The design notes said that B's 32 units of substrate capacitance set the burst; multi-emitter units cut that capacitance to 0.04 pF and moved the overshoot only from 142 to 136 mV
     - minor
     - the design notes now give the sequence from the waveforms at three corners: the burst is the copies' excess while AO is held at the limiter, and B's capacitance sets how long the recovery takes
     - scratch runs at the three corners (design notes, start-up sequence)
   * - Start-up was judged at mid-code only, while production codes run from 12 to 47 in the trim yield
     - serious
     - a short one-enable deck runs at codes 12 and 47 at the three corners with five samples each, for the start-up and its overshoot
     - startup_code bench: start-up 1.77 to 2.69 us and overshoot 0 to 44 mV, worst at slow_cold (2.69 us at code 12, 44 mV at code 47) (sign-off run)
   * - The least PSRR, the worst PSRR at 1 kHz and the trimmed coefficient's worst moved in the wake-up step
     - minor
     - re-read after this step and recorded, met or not; the model's trim yield re-run
     - psrr bench: least -5.5 to -3.3 dB, as before; trim bench 38.4 ppm/C worst of 60, against 49.1 ppm/C in the run of 9a7d29e; make yield: the trimmed coefficient's median 14.0 to 16.1 ppm/C and 99th percentile 48.9 to 54.6 ppm/C at the three corners, as before, with codes from 12 to 47
   * - Documents gave the 40 ppm/C stretch row as met, overshoot without its load, and no EN level
     - minor
     - qualified by the trim yield; load named; EN high at VDD
     - make yield: 99th percentile 48.9 to 54.6 ppm/C
