Start-up after the ramp at the high-supply crossings
====================================================

``make crossed`` (extracted core, amplifier and trim, no mismatch) found start-up after the 10 us
supply ramp at 3.061 us at fast_slow_passives (ff, 1.98 V, 85 C, slow passives), against 3 us, and
2.974 us at cold_high (ss, 1.98 V, -20 C, slow passives). The three corners of the specification
meet it: 1.16 to 2.68 us over 60 samples (full run).

Cause: at 1.98 V the supply crosses 1.62 V, where the clock starts, 1.8 us before the ramp ends.
While it ramps, displacement currents flow through the pair's gate-to-well capacitance into the
taps, through MIRG's capacitance and through CV into VC, and VREF runs about 15 mV below its final
value. At the end of the ramp they all stop in one step: VREF dips a further 20 mV and takes 1.1 to
1.2 us to come back within 1 mV, so the total passes 3 us. At the fast_hot corner of the
specification the same dip recovers in under 0.9 us.

Mended, without moving the dip itself. The settle time is set by whether the small positive peak
that follows the dip, 1 to 2 mV about 1 us after the end of the ramp, stays inside the 1 mV band, and
the loop's compensation hardly moves it (C_AO, the Miller capacitor, the driver's degeneration and
the amplifier's tail, each tried at the crossings, moved it by at most 80 ns). The buffer's speed does:
with the buffer's tail at about 6 uA in two halves, the limiter on AO and CV at 52 fF, ``make crossed``
reads 2.963 us at fast_slow_passives and 2.960 us at cold_high, and every crossing meets the row. The
margin is 37 ns. A core loop that settles this step faster, or a pair whose well does not follow the
supply, would widen it (failure notes, pair bulk at source, low-pass on the amplifier's n-well).
