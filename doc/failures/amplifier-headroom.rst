Amplifier out of headroom, loop latched high
============================================

The first closed-loop start-up at typical ended with AO at 1.13 V, MIRG at 0.71 V and VREF at
1.14 V, with TB 90 mV above TA and the amplifier unable to pull AO down.

Cause: the pair's bulk was tied to its source and the NMOS load carried 200 kohm of degeneration.
The tail node then sat at TA plus a low VSG, near 1.0 V, while D needed VGS plus 0.3 V. D rose above
the tail node, the pair left saturation and the amplifier lost its gain.

Fix: the pair's bulk goes to VDD, whose body effect lifts the tail node to 1.20 V, and the load
degeneration went to 100 kohm and later to 10 kohm. The same start-up then settled at 583 mV in
2.8 us (scratch deck of the first cut).
