Attempts on open rows
=====================

Each open row of the pending list, with what was tried and the figure it gave. Figures are from the
schematic netlists. "Full run" is ``signoff run`` with 20 mismatch samples at each corner.

PSRR at 1 kHz (psrr_1k)
-----------------------

=== ====================================================== ==========================================
#   Change                                                 Figure
=== ====================================================== ==========================================
1   first cut: 0.7 um pair, 4/4 um load, 100 kohm          36.2 dB at tt, 38.5 at slow_cold, 29.7 at
    degeneration                                           fast_hot (psrr bench, no mismatch)
2   1.4 um pair, 4/8 um load, 10 kohm degeneration         45.0 to 45.7 dB at the three corners
    (taken)                                                without mismatch; 36.9 dB worst of 60
                                                           samples, 7 under 40 dB (full run)
3   tail split into a small ENB device and a copy on       50.0 to 52.4 dB without mismatch, but
    MIRG (not taken)                                       start-up 2.3 to 2.9 us (scratch sweep)
=== ====================================================== ==========================================

Coefficient after trim (tc_trimmed)
-----------------------------------

=== ====================================================== ==========================================
#   Change                                                 Figure
=== ====================================================== ==========================================
1   R0 and R3 centred for zero slope at 600 mV at          5.1 to 8.0 ppm/C without mismatch;
    typical (taken)                                        4.7 to 153 ppm/C with mismatch, 24 of 60
                                                           over 80 ppm/C (full run)
=== ====================================================== ==========================================

Splitting the mismatch by kind on sample 5 at tt (scratch runs of the trim bench with only one
mismatch library active) gave 5.7 ppm/C for the npn draw alone and 55 ppm/C for the MOS draw alone,
against 151 ppm/C with both. The MOS part is mostly the A, B and VC copies.

Start-up after the supply ramp (startup_supply)
-----------------------------------------------

=== ====================================================== ==========================================
#   Change                                                 Figure
=== ====================================================== ==========================================
1   first cut (taken)                                      0.96 to 7.41 us, 1 of 60 over 3 us
                                                           (slow_cold sample 10, full run); 2.92 us
                                                           at fast_hot without mismatch
=== ====================================================== ==========================================
