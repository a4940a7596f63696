Core resting at low current on a slow ramp
==========================================

At slow_cold, mismatch sample 10 of the power-up bench settled 7.41 us after the supply reached
1.62 V. For 5 us VREF stood near 72 mV with A and B within a few millivolts of ground and AO
creeping up (full run, and a rerun of that sample's deck with the inner nodes saved).

Cause: on a slow ramp there is no common-mode step at the pair's drains, and the core passes
through a state where the mirror carries well under 1 uA. There the A and B copies run in weak
inversion, so a Vth difference of a millivolt becomes several percent of current. The resistive
taps turn that into a TB - TA that grows with the current and, at a few tenths of a microamp,
equals the built-in offset.

Fix: none yet. Two ways are open: a larger built-in offset (the condition is delta > k eps V_A,
about 25 mV for a 3 sigma copy mismatch), or larger copies. The row is in the pending list.
