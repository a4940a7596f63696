Loop gain read with the wrong sign
==================================

The first two-injection loop deck gave the right magnitude but a phase near 180 degrees at low
frequency, and a flat 5 dB above 2 MHz where a loop broken by an ideal inductor fell to -77 dB
(scratch deck at typical).

Cause: ngspice's branch current of the series probe is taken into its positive terminal, and the
probe was placed with its positive side toward the amplifier. The formula assumed the other
orientation.

Fix: the probe's positive side faces the driven side (VCORE from the core's AO to the amplifier's
OUT) and the measured current is negated. The result then matched the ideal break within a few
degrees and 0.3 dB, and the phase-margin code refuses a loop gain that is not positive at the
lowest frequency.
