Start-up stalled by a capacitor on the A side
=============================================

A capacitor from node A or from TA to ground was tried for phase margin. With 0.6 to 1 pF at A the
core crept instead of starting, and VREF stood at 180 to 390 mV at typical and 120 to 200 mV at
slow_cold 10 us after enable. With 0.5 to 1 pF at TA start-up took 4.4 to more than 9.8 us
(scratch sweeps of the first cut).

Cause: during start-up node A must lead node B. Both copies deliver the same current, and A carries
one eighth of the npn array's substrate capacitance, so TA runs ahead of TB and drives AO up. A
capacitor on the A side makes A lag, the taps then pull AO down, and only the 8 mV built-in offset
is left to move it.

Fix: the A side has no capacitor at all. The divider capacitor C1A across R1a was removed too, which
also gained 4 to 7 degrees of phase margin. On the B side, C2A takes back part of the divider's lag.
