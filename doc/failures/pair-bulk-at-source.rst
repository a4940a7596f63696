Input pair with its bulk on the tail node
=========================================

With the pair's bulk on TAIL instead of VDD, the supply ramp no longer couples into the taps: at
fast_hot VREF stayed within 2 mV of its final value through the last 2 us of the ramp (scratch copy, power-up
bench, no mismatch). Two faults came with it.

- Headroom. Without body effect the pair's VSG falls by about 0.25 V, and the tail node with it. At
  fast_hot the tail sat at 0.76 to 0.83 V while the load held D at 0.70 V, so the D side left
  saturation and VREF rose to 0.64 to 0.89 V. A wide weak-inversion load and a wider driver restored
  about 0.2 V, and a higher tap ratio would restore more, but a tap ratio of 0.75 or 0.85 cost 27 to
  30 degrees of loop margin.
- Start-up. At enable TAIL rises from VSS to about 1 V, and the pair's whole gate capacitance, now
  tied to TAIL, lifts both taps with it. The core then waited for the taps to discharge: start-up
  after enable took 3.7 us at typical and 5.2 us at slow_cold, and with balance fingers it rang
  before it settled.

Fix: not taken. The bulk stays at VDD and the ramp's coupling is handled as the design notes
describe (supply ramp).
