Buffer without current after a supply dip
=========================================

The first soft start put both halves of the buffer's tail straight on MIRG and dropped the low-pass
that the wake-up step had put on the second half's gate. In the sign-off run of commit 034b464, with
every block extracted, the recovery from the 2 us dip to 1.2 V took 3.30 to 3.49 us at fast_hot on
all 20 samples, against the binding 3 us row. Every other row was met.

Cause: at the supply's return edge the taps are lifted, VC is driven to about 1 V, and the loop then
cuts the core's current for about 0.5 us before the asymmetry starts it again (design notes, supply
dip). MIRG rises near VDD in that time. With both tail halves on MIRG the buffer had no current at all,
so VREF stood near 0.8 V, and it came down only when the core was back, 1.2 us later than before.
Scratch runs with the dip deck at fast_hot (five samples each, the other blocks extracted) read 3.35 to
3.53 us for both soft-start variants with the halves on MIRG, and 2.06 to 2.17 us with the second
half behind the wake-up step's 1 Mohm and 0.34 pF.

Fix: the second half's gate filter is back, with 0.15 pF in place of 0.34 pF. The slower filter also
fixed the dip but drifted the buffer's current during the start-up's last millivolt, which cost 0.1
to 0.2 us at slow_cold on the scratch netlists.
