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
of the named bench on such a copy, and "full run" the sign-off run that the README names. Every
figure is from the schematic netlists unless it says extracted.

Coefficient after trim (tc_trimmed)
-----------------------------------

======================================================== ==================================================
Change                                                   Worst of 20 samples at tt / slow_cold / fast_hot
======================================================== ==================================================
first cut: 4/4 um copies, 22/18 pair, 0.5 um dividers    153 ppm/C at fast_hot, 24 of 60 over 80 (full run)
copies degenerated with 180 kohm, small master           106 / 111 / 99 ppm/C (DC method)
built-in offset 26/14 (24 mV), R0 and R3 centred again   65 / 88 / 61 ppm/C (DC method)
balance fingers, pair 0.7 um long, copies 8/4 um with    68 / 79 / 60 ppm/C (DC method)
280 kohm, dividers 1 um wide
weak-inversion 32/8 um load, copies 12/4 um, buffer pair  61 / 72 / 50 ppm/C (DC method); 79.3 ppm/C at
160/1 um                                                  slow_cold on the trim bench (scratch bench)
resistor tail, R3/R1 = 54/94 in whole units               46 / 46 / 58 ppm/C (trim bench, scratch bench)
======================================================== ==================================================

The error budget (``doc/error_budget.rst``) ranks what is left. The pair and the B and VC copies
lead, and the trimmed coefficient at 1 sigma is about a quarter of its value in the first cut.

PSRR at 1 kHz (psrr_1k)
-----------------------

======================================================== ==================================================
Change                                                   Figure
======================================================== ==================================================
first cut (after the load changes of the first cut)      45.3 dB at tt without mismatch; 36.9 dB worst of
                                                         60 (full run)
copies degenerated                                       38.9 dB worst of 20 at tt (scratch bench)
tail partly from a copy on MIRG                          55 to 57 dB without mismatch, but 29 to 43
                                                         degrees of loop margin (failure note)
pair 0.7 um long, 26/14, balance fingers                 46.5 to 47.8 dB without mismatch (scratch bench)
weak-inversion 32/8 um load                              52.7 to 54.7 dB without mismatch; 43.3 dB worst
                                                         of 20 at slow_cold (scratch bench)
resistor tail of 150 kohm                                58.3 to 64.3 dB without mismatch (scratch bench)
======================================================== ==================================================

Start-up after the supply ramp (startup_supply)
-----------------------------------------------

======================================================== ==================================================
Change                                                   Figure
======================================================== ==================================================
first cut                                                7.41 us at slow_cold sample 10 (full run); 2.92 us
                                                         at fast_hot without mismatch
26/14 pair without balance fingers                       4.88 us at tt without mismatch: the core waited
                                                         for the end of the ramp (scratch bench)
balance fingers on INP                                   the core starts near 1.1 V of supply; 2.57 us at
                                                         fast_hot without mismatch (scratch bench)
pair 0.7 um long, resistor tail                          1.92 / 1.14 / 2.61 us without mismatch
                                                         (scratch bench)
======================================================== ==================================================

Overshoot (project rows overshoot_enable and overshoot_supply, stretch)
-----------------------------------------------------------------------

======================================================== ==================================================
Change                                                   Figure
======================================================== ==================================================
first cut                                                about 250 mV after enable at the three corners
capacitor on VC, 0.3 to 1.2 pF                           down to 0 to 9 mV with 1.2 pF, but start-up at
                                                         slow_cold 3.67 us (failure note), not taken
final design                                             162 to 193 mV after enable, 53 to 74 mV on the
                                                         ramp, without mismatch (scratch bench)
======================================================== ==================================================

The overshoot comes from AO running past its operating point while the amplifier slews. The three
ways found to cut it each cost start-up time against the locked 3 us, so the rows stay stretch rows.
