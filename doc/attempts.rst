Attempts on the mismatch rows
=============================

The first cut missed three rows with mismatch: the trimmed coefficient, PSRR at 1 kHz and start-up
after the supply ramp. This note keeps each change tried on them, in order, with the figure it gave.

Figures marked "DC method" are trimmed coefficients from DC temperature sweeps of the closed loop,
with the production trim of ``model/trim.py``, on the kit's mismatch libraries with seeds 1 to 20 (the
seeds of ``signoff run``), at each corner. This is the method of the mismatch check in
``tools/budget.py``, run from scratch copies of the netlists that were not kept. On the same
netlists it agreed with the trim bench's transient readings to within a few ppm/C (for example
79.3 against 79.4 ppm/C on the worst sample at slow_cold). "Scratch bench" marks a ``signoff sim``
of the named bench on such a copy, "first-cut run" the sign-off run of commit 9caceaf, and "full run"
the sign-off run of commit c4dc18a. Every figure is from the schematic netlists unless it says
extracted, and the full run's are all extracted (core, amplifier and trim).

Coefficient after trim (tc_trimmed)
-----------------------------------

======================================================== ==================================================
Change                                                   Worst of 20 samples at tt / slow_cold / fast_hot
======================================================== ==================================================
first cut: 4/4 um copies, 22/18 pair, 0.5 um dividers    153 ppm/C at fast_hot, 24 of 60 over 80 (first-cut run)
copies degenerated with 180 kohm, small master           106 / 111 / 99 ppm/C (DC method)
built-in offset 26/14 (24 mV), R0 and R3 centred again   65 / 88 / 61 ppm/C (DC method)
balance fingers, pair 0.7 um long, copies 8/4 um with    68 / 79 / 60 ppm/C (DC method)
280 kohm, dividers 1 um wide
weak-inversion 32/8 um load, copies 12/4 um, buffer pair  61 / 72 / 50 ppm/C (DC method); 79.3 ppm/C at
160/1 um                                                  slow_cold on the trim bench (scratch bench)
resistor tail, R3/R1 = 54/94 in whole units               46 / 46 / 58 ppm/C (trim bench, scratch bench)
Miller capacitor, 79.6 um units with R3/R1 = 23/40, on    44.7 / 53.6 / 46.2 ppm/C (full run, extracted);
the extracted layout (taken)                              met
======================================================== ==================================================

The error budget (``doc/error_budget.rst``) ranks what is left. The pair, through its threshold
and its gate length, and the B and VC copies lead.

PSRR at 1 kHz (psrr_1k)
-----------------------

======================================================== ==================================================
Change                                                   Figure
======================================================== ==================================================
first cut (after the load changes of the first cut)      45.3 dB at tt without mismatch; 36.9 dB worst of
                                                         60 (first-cut run)
copies degenerated                                       38.9 dB worst of 20 at tt (scratch bench)
tail partly from a copy on MIRG                          55 to 57 dB without mismatch, but 29 to 43
                                                         degrees of loop margin (failure note)
pair 0.7 um long, 26/14, balance fingers                 46.5 to 47.8 dB without mismatch (scratch bench)
weak-inversion 32/8 um load                              52.7 to 54.7 dB without mismatch; 43.3 dB worst
                                                         of 20 at slow_cold (scratch bench)
resistor tail of 150 kohm                                58.3 to 64.3 dB without mismatch (scratch bench)
the same on the extracted layout (taken)                 48.1 dB worst of 60 at slow_cold (full run); met
======================================================== ==================================================

Start-up after the supply ramp (startup_supply)
-----------------------------------------------

======================================================== ==================================================
Change                                                   Figure
======================================================== ==================================================
first cut                                                7.41 us at slow_cold sample 10 (first-cut run); 2.92 us
                                                         at fast_hot without mismatch
26/14 pair without balance fingers                       4.88 us at tt without mismatch: the core waited
                                                         for the end of the ramp (scratch bench)
balance fingers on INP                                   the core starts near 1.1 V of supply; 2.57 us at
                                                         fast_hot without mismatch (scratch bench)
pair 0.7 um long, resistor tail                          1.92 / 1.14 / 2.61 us without mismatch
                                                         (scratch bench)
the same on the extracted layout                         2.24 / 1.38 / 2.96 us worst of 20 at tt /
                                                         slow_cold / fast_hot (sign-off run of the
                                                         first drawn commit); met, with 40 ns to spare
core floorplan in three rows with channels, A and B      2.20 / 1.37 / 2.93 us at tt / slow_cold /
tracks spaced                                            fast_hot without mismatch (extracted, scratch
                                                         bench)
0.15 pF from VDD to VC                                   2.08 / 1.31 / 2.76 us without mismatch
                                                         (extracted, scratch bench); 1.29 to 2.77 us
                                                         over 60 samples, worst at fast_hot (sign-off
                                                         run of the working tree)
75 fF from VDD to VC, from a sweep of 0 to 0.22 pF at    1.98 / 1.18 / 2.67 us without mismatch
the corners and crossings (taken; design notes)          (extracted, scratch bench); 1.16 to 2.68 us
                                                         over 60 samples, worst at fast_hot (full run);
                                                         met with 0.32 us to spare
======================================================== ==================================================

Overshoot (project rows overshoot_enable and overshoot_supply, stretch)
-----------------------------------------------------------------------

======================================================== ==================================================
Change                                                   Figure
======================================================== ==================================================
first cut                                                about 250 mV after enable at the three corners
capacitor on VC, 0.3 to 1.2 pF                           down to 0 to 9 mV with 1.2 pF, but start-up at
                                                         slow_cold 3.67 us (failure note), not taken
design of the first drawn commit, extracted layout       191 to 264 mV after enable, 58 to 80 mV on the
                                                         ramp over 60 samples; not met
final design, extracted layout                           195 to 271 mV after enable, 63 to 87 mV on the
                                                         ramp over 60 samples (full run); not met
======================================================== ==================================================

The overshoot comes from AO running past its operating point while the amplifier slews. The three
ways found to cut it each cost start-up time against the locked 3 us, so the rows stay stretch rows.

Attempts on the wake-up rows
============================

The rows of this section are the project's own: VREF at most 30 mV above its final value after
enable (overshoot_enable), on the supply ramp (overshoot_supply) and after a supply dip
(dip_overshoot), recovery from the dip within 3 us (dip_settle), start-up after enable within
2.55 us (startup_enable_margin), and PSRR of at least 20 dB from 10 Hz to 30 MHz (psrr_worst).
"Scratch" marks a copy of the extracted netlists of commit 1fd7d80 (the drawn core, amplifier and
trim, as signoff extracts them) with the change edited in, simulated with the sign-off decks at the
three corners without mismatch; the copies were not kept. "Full run" is the sign-off run of commit
c4dc18a (20 samples at each corner).

Overshoot after enable (overshoot_enable)
-----------------------------------------

The copies carry up to 1.4 to 1.8 times their final current until B has charged through the npn
array's substrate capacitance, and VC, with only R3 on it, shows that at once. VREF follows VC
through the buffer.

======================================================== ==================================================
Change                                                   Figure, tt / slow_cold / fast_hot
======================================================== ==================================================
design before this step                                  195 to 271 mV over 60 samples; start-up 2.17 /
                                                         2.76 / 1.90 us without mismatch (full run of
                                                         f9b4f21 and scratch)
1. capacitor on VC, 1.2 pF (earlier, failure note)       0 / 9 / 0 mV, but start-up 2.81 / 3.67 / 2.54 us
2. lead on the B-side divider, C2A 1.35 pF, with 40 fF   85 / 137 / 58 mV, start-up 2.45 / 2.47 / 2.15 us;
   more Miller capacitance (failure note)                with C2A 2.45 pF 0 / 52 / 0 mV and 4.5 to 5.5 us;
                                                         with C2A 0.9 pF and 20 fF more, ramp start-up at
                                                         the 1.98 V crossings 3.3 to 3.7 us
3. buffer held back: 40/0.5 um pair, its whole tail      12 / 24 / 7 mV, start-up 2.22 / 2.84 / 1.91 us,
   behind 1 Mohm and 0.34 pF to VDD, limiter on AO       ramp start-up 3.08 us at cold_high and 3.16 us at
                                                         fast_slow_passives (scratch); with a slower
                                                         filter 18 / 19 / 17 mV at 3.6 to 4.5 us (failure
                                                         note)
4. taken: limiter on AO, 80/1 um pair, half the tail     131 to 241 mV over 60 samples, start-up 2.50 us
   filtered, CV 52 fF                                    worst; not met
======================================================== ==================================================

Each attempt that meets 30 mV breaks a locked row at a crossing of the ranges or the 3 us start-up
at slow_cold, because VREF must reach its final value after the copies' burst has ended, and at
slow_cold that burst lasts until about 2 us after enable: the copies can give only 1.37 times their
current at 1.62 V, and B takes 0.86 us to charge at that rate. Holding VREF back for that long also
slows its recovery at the end of the supply ramp, which at the 1.98 V crossings has 40 ns to spare.
The row stays a stretch row, listed in signoff/pending with its best figure.

Overshoot on the supply ramp (overshoot_supply)
-----------------------------------------------

======================================================== ==================================================
Change                                                   Figure
======================================================== ==================================================
design before this step                                  63 to 87 mV over 60 samples (full run of f9b4f21)
limiter on AO, 4/1 um                                    20 / 17 / 22 mV (scratch)
limiter 4/2 um with the buffer and CV of the design      15 to 26 mV over 60 samples (full run); met, the
(taken)                                                  row is binding
======================================================== ==================================================

Start-up margin (startup_enable_margin)
---------------------------------------

The faster buffer took the start-up after enable from 2.17 / 2.76 / 1.90 us to 1.75 / 2.43 / 1.36 us
without mismatch, and to 2.50 us worst of 60 samples at slow_cold (full run). The row is met and
binding, with 53 ns to spare.

Recovery from a supply dip (dip_overshoot, dip_settle)
------------------------------------------------------

======================================================== ==================================================
Change                                                   Figure
======================================================== ==================================================
design before this step                                  overshoot 58 to 379 mV, recovery 3.66 to 3.84 us
                                                         at fast_hot (dip bench, 60 samples)
limiter, buffer and CV of the design (taken)             overshoot 36 to 399 mV, recovery 2.20 us worst
                                                         (full run); recovery met and binding
======================================================== ==================================================

At fast_hot the return edge of the supply (0.78 V in 100 ns) lifts both taps by about 0.38 V through
the pair's gate-to-well capacitance and lifts AO with the tail node. The copies then drive VC to
about 1 V, and the faster buffer carries more of that to VREF than before. Before this step the core
collapsed after the kick and restarted, which took the recovery to 3.7 us at fast_hot; with this
step's changes it recovers in 2.2 us at most. The overshoot is not mended; it comes from the pair's
n-well following the supply, which a filter on the well could not change without moving the output
(failure note).

PSRR over frequency (psrr_worst)
--------------------------------

======================================================== ==================================================
Change                                                   Least PSRR, 10 Hz to 30 MHz
======================================================== ==================================================
design before this step                                  -2.5 / -2.6 / -1.9 dB near 1 MHz (scratch)
CV removed                                               -3.0 / -3.1 / -2.5 dB (scratch)
CV's bottom plate on VSS instead of VDD                  -1.5 / -1.6 / -1.1 dB (scratch)
amplifier's n-well and tail switch on a quiet ideal      +12.9 dB at 1 MHz at tt (scratch, diagnostic only)
source
design of this step                                      -3.3 to -5.5 dB over 60 samples (full run); not met
======================================================== ==================================================

The design notes (supply rejection) give what sets the dip. No change that keeps the locked rows was
found to reach 20 dB; the row stays a stretch row.

Attempts of the second wake-up design
=====================================

"Scratch" here marks a copy of the netlists with the change edited in, simulated with a copy of the
startup deck that saves the inner nodes, at the three corners without mismatch. The core, the trim and
the enable were taken from their layouts as signoff extracts them at commit 2c72291 and the buffer from
its edited schematic. The amplifier came from its layout for changes 1 to 3 of the first table and from
its schematic for the rest. The copies were not kept. Figures are tt / slow_cold /
fast_hot. On that netlist the design before this step reads 236 / 135 / 191 mV above the final value
after enable and settles in 1.74 / 2.44 / 1.36 us.

Overshoot after enable (overshoot_enable)
-----------------------------------------

======================================================== ==================================================
Change                                                   Overshoot; start-up after enable
======================================================== ==================================================
1. a switch in series with the buffer's tail, its gate   46 / 38 / 50 mV; 2.98 / 3.87 / 2.18 us: while VREF
   falling from VDD with ENB through 3 Mohm and 0.34 pF  slewed, its well (the pair's common source) lifted
                                                         VC by about 45 mV through the gate on VC
2. the pair degenerated with 200 kohm in each source,    0 / 11 / 0 mV; 2.26 / 2.53 / 2.15 us: at the release
   shorted by switches on SS, common well on the tail    the well fell 0.4 V and pulled VC 25 mV low at
                                                         fast_hot
3. tail halves into the two sources, 400 kohm between    4.6 / 82 / 5.3 mV; 2.18 / 2.59 / 2.13 us
   them, well at its midpoint
4. as 3, each device in a well on its own source, SS     8.0 / 92 / 1.1 mV; 1.87 / 2.58 / 1.83 us
   from 2 Mohm and 0.49 pF
5. as 4 with 0.73 pF                                     0.3 / 48 / 0.6 mV; 2.17 / 2.64 / 2.05 us; in the
                                                         sign-off run of commit 034b464 (all blocks
                                                         extracted, 60 samples) 0.02 to 40.9 mV, worst at
                                                         slow_cold, and 1.90 to 2.51 us, but the recovery
                                                         from the supply dip broke (failure note, buffer
                                                         without current after a dip)
6. as 4 with 0.94 pF                                     0.2 / 34 / 0.3 mV; 2.56 / 2.82 / 2.40 us
7. as 5 with 300 or 400 kohm between the sources         slow_cold 37 or 31 mV, but 2.25 or 2.50 us at tt
                                                         and 2.32 or 2.41 us at fast_hot
8. tail halves into one node, 150 kohm from it to each   0.4 / 30 / 0.4 mV; 1.98 / 2.67 / 1.86 us; with
   source, a 20/0.45 um switch across each, own wells,   200 kohm, 10/0.45 um switches and 0.49 or 0.60 pF,
   SS from 2 Mohm and 0.54 pF                            35 or 6.6 mV and 2.68 or 2.80 us at slow_cold
9. as 8 with the second half's gate filter back, 1 Mohm  0.01 / 43 / 0.3 mV; 2.03 / 2.68 / 1.89 us; the dip
   and 0.15 pF, SS's capacitor 0.54 pF (taken)           deck at fast_hot, every block but the buffer
                                                         extracted, 2.05 to 2.43 us over five samples;
                                                         with the filter at 0.34 pF 15 to 46 mV and 2.81 to
                                                         2.88 us at slow_cold
======================================================== ==================================================

Every change trades the overshoot at slow_cold against the start-up at slow_cold, because there
VREF must not reach VC before about 2 us after enable, and the soft start must then let go in time
for the 2.55 us row while VC itself settles at about 2.45 us. The row stays a stretch row, listed in
signoff/pending with the sign-off run's figure.

Faster recovery at slow_cold (startup_enable_margin)
----------------------------------------------------

With the soft start of changes 3 to 5, the start-up after enable at slow_cold waits for VC itself,
which comes within 1 mV of its final value 2.43 to 2.47 us after enable on the scratch netlists.
These changes were tried on it, each with the soft start of change 3 in place:

======================================================== ==================================================
Change                                                   VC within 1 mV at slow_cold; VREF
======================================================== ==================================================
none (soft start of change 3)                            2.43 us; 2.59 us
1. amplifier tail 110 kohm for 150 kohm, 1.36 times the  2.43 us; 2.58 us
   current (scratch)
2. C_AO 50 fF for 0.1 pF (scratch)                       2.43 us; 2.58 us
3. both (scratch)                                        2.41 us; 2.56 us
4. C2A 0.7 pF for 0.45 pF, core from its schematic       2.76 us against 2.40 us on the same netlist
   (scratch)
5. a second limiter from AO to MIRG, 20/0.5 um, switched 2.45 us; 2.59 us, and 93 mV of overshoot
   out by an NMOS on SS once released (scratch)
======================================================== ==================================================

None moved the recovery, because it is not set by the amplifier's speed. Once B has passed its final
value, TB lags B through the divider and the pair's gate capacitance, and VC's excess falls with B's
own time constant (design notes, start-up sequence).
