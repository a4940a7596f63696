Slow re-enable after a short power-down
=======================================

With EN low for 1 us between two bursts, the second start-up took 5.6 us at slow_cold, against
2.4 us from a settled power-down (startup bench, first version of the three-burst deck).

Cause: node B holds 32 units of substrate capacitance and discharges only through R2, about 0.8 us.
After a 1 us gap B still held about 0.15 V while A, with an eighth of the capacitance, was empty.
The next burst started with TB above TA, against the built-in offset.

Fix: the core got an ENB port and two 1/0.45 um switches that empty A and B in power-down, next to
the switch that empties the amplifier's diode node D. The 1 us gap now costs nothing: 2.43 us against
2.45 us at slow_cold (``make corners``).
