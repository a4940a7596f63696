Degenerated master slowed the mirror gate
=========================================

The first attempt at the copy mismatch degenerated every mirror device: the three master units and
the A, B and VC copies became 16/4 um devices, each with 190 kohm of rppd between its source and
VDD. The core loop's phase margin fell from 53 to 26 degrees at typical (loop bench, scratch copy of
the netlists).

Cause: a degenerated master presents 1/(R + 1/gm) to MIRG instead of gm, about a third of it here,
while the larger units tripled the gate capacitance on MIRG. The MIRG pole fell from near 10 MHz to
below 1 MHz.

Fix: only the copies need to match each other. An error of the master moves all three copies alike,
and the loop removes it (the error budget gives the master 0.01 mV of output per mV of threshold).
The master is now one small undegenerated device, 2/2 um, and only the copies carry degeneration.
The loop margin came back to 58 to 62 degrees.
