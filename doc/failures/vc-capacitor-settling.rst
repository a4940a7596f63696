Capacitor on VC against the overshoot
=====================================

VREF peaks 160 to 210 mV above its final value after enable. A MIM capacitor from VC to VSS filters
the core's current overshoot before the buffer. The startup bench (scratch copies, no mismatch)
gave:

============= ======================= =========================
C on VC       Overshoot, tt/ss/ff mV  Settling, tt/ss/ff us
============= ======================= =========================
none          194 / 167 / 178         1.98 / 2.52 / 1.62
0.3 pF        180 / 164 / 149         1.88 / 2.66 / 1.76
0.6 pF        105 / 118 / 74          2.53 / 3.50 / 1.99
1.2 pF        0 / 9 / 0               2.81 / 3.67 / 2.54
============= ======================= =========================

Cause: R3 times the capacitor is a pole in the path from the core current to VREF, so the overshoot
falls only when that pole is slow enough to lengthen the settling, and at slow_cold it breaks the
3 us limit.

Fix: not taken. The overshoot stays a stretch row.
