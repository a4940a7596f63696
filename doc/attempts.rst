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
the sign-off run that the README names. Every figure is from the schematic netlists unless it says
extracted, and the full run's are all extracted.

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
