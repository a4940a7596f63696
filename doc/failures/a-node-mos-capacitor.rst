MOS capacitor on node A
=======================

A linear capacitor on A stalls the start-up (failure note, start-up stalled by a capacitor on the A
side). A thin-oxide NMOS gate on A is small while A is low and large near the working point, so it
was tried to slow A only at the end of the charge, where B lags. From 5/5 to 11/11 um it changed the
overshoot by a few millivolts, and at fast_hot VREF ended 3 to 6 mV lower (scratch copies of the
extracted netlists, startup bench, no mismatch).

Cause: the thin oxide's gate current at 85 C is a leak from A of the order of a nanoampere, which
moves the core's balance.

Fix: not taken.
