Supply rejection lost in the amplifier's load
=============================================

The first closed loop gave 36.2 dB at 1 kHz at typical and 29.7 dB at fast_hot (psrr bench), below
the 40 dB of the specification.

Cause: the triode tail current rises with VDD. The load's diode node D, at VGS plus 100 kohm times
the branch current, moved 0.5 V per volt of supply while AO stayed where the driver holds it. The
output conductances of the 0.7 um pair and the load turned that into 2.1 mV/V at the taps, which the
core multiplies by about 5.7.

Fix: 10 kohm load degeneration, a 4/8 um load and a 1.4 um pair. The taps now see 0.67 mV/V and VREF
45.3 dB at typical. With mismatch the worst sample is still at 36.9 dB, and the row stays open.
