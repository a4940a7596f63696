Amplifier tail on the mirror gate
=================================

To make the amplifier's tail current independent of VDD, part of it was taken from a copy on MIRG,
beside a smaller ENB device that still starts the core. PSRR at 1 kHz rose from 47 to 55 to 57 dB,
but the core loop's phase margin fell from 59 to 29 degrees at typical with a 2.6 uA copy and to 43
degrees with 1.3 uA (loop bench, scratch copies).

Cause: the copy adds a second path from MIRG to AO. A change of the tail current reaches OUT directly
but reaches D only after the load's pole, so above that pole the path feeds back with the wrong sign.

A low-pass filter on the copy's gate (300 or 800 kohm and 1 pF to VDD) restored the margin (60 to 63
degrees) but made the settling slow: the tail current kept changing for about 3 us after the core
had started, and with it the amplifier's systematic offset, so start-up after enable grew to 2.5 to
4.8 us.

Fix: not taken. The tail is an ENB switch with a 150 kohm resistor, whose current follows VDD about
half as much as the triode device's did (see the design notes, supply rejection).
