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

Not mended. Sizing CV trades the crossings against the corners (design notes, supply ramp): without
it, three crossings missed the row (up to 3.28 us) and fast_hot kept only 70 ns; 38 fF would just
meet every crossing (2.997 us) but leave fast_hot the same 70 ns. Candidates for a later revision: a
faster core loop at slow passives, which the loop's margin of 64 to 70 degrees at these crossings
leaves room for, or a pair whose well does not follow the supply step, which needs the headroom that
a source-tied bulk lacked (failure note, pair bulk at source).
