Core resting at low current on a slow ramp
==========================================

At slow_cold, mismatch sample 10 of the power-up bench settled 7.41 us after the supply reached
1.62 V. For 5 us VREF stood near 72 mV with A and B within a few millivolts of ground and AO
creeping up (full run, and a rerun of that sample's deck with the inner nodes saved).

Cause: the first explanation was the A and B copies' mismatch in weak inversion. Inner nodes saved
on the ramp showed a second, larger cause. The pair's gates see the well at VDD through their
gate-to-well capacitance, about 0.55 pF per side, and the two sides had unequal finger counts
(22 and 18). While the supply ramps, each tap takes C dVDD/dt, the wider side more, so TB sat above
TA and held AO down until the ramp ended. With 26 and 14 fingers the effect held the core off at
typical without mismatch: VREF stayed near 10 mV until about 2 us after the ramp ended (scratch copy,
power-up bench).

Fix: twelve balance fingers (XM1C) on INP with source and drain on TAIL carry no current but give
INP the same gate-to-well capacitance as INN, so the ramp lifts both taps alike. The copies are
degenerated as well. The core now starts during the ramp, near 1.1 V of supply, at every corner and
sample of the power-up bench. The common part of the taps' lift remains and is described in the
design notes (supply ramp).
