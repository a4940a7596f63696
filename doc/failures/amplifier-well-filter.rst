Low-pass on the amplifier's n-well
==================================

The input pair's bulk is the n-well at VDD, so each tap sees the supply through about 0.55 pF of
gate-to-well capacitance. That path sets PSRR near 1 MHz and kicks the taps at the edges of a supply
dip. With the pair's well fed through 1 Mohm with 0.5 pF to VSS, VREF settled 4.6 to 5.3 us after
enable and ended 0.8 to 2.4 mV away from its value without the filter (scratch copies of the
extracted netlists, startup and dip benches, no mismatch).

Cause: at enable the tail node rises by 1 V, and the junction capacitance of its diffusion inside the
well kicks the well, which then recovers through the filter's resistor. The pair's thresholds follow
the well, and its leakage through 1 Mohm moves the DC point.

Fix: not taken. The well stays at VDD.
