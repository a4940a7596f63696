Slowly starting buffer tail against the overshoot
=================================================

The buffer slews VREF at its tail current, so VREF can be made to reach VC only after the copies'
burst has passed. With most of the buffer's tail behind a slow VDD-referred low-pass on its gate (2
Mohm and 0.6 pF), and the smaller part following MIRG at once, VREF peaked only 18 / 19 / 17 mV
above its final value at tt / slow_cold / fast_hot, but settled 4.0 / 4.5 / 3.6 us after enable
(scratch copies of the extracted netlists, startup bench, no mismatch). A smaller pair of 20/1 um
gave 2 mV of overshoot and still 3.5 / 4.1 / 3.1 us.

Cause: the buffer's pair has its bulk on the tail node, and while its tail current grows the tail
node rises with the pair's VSG. Through the input device's gate capacitance that rise is a current
into VC, and VC sits on 472 kohm, so VC stays a few millivolts high until the tail has settled.

A filter of 1 Mohm and 0.34 pF on half the tail, with the other half following MIRG at once, leaves
the settling alone and is part of the design. Against the same buffer without it, it took 7 to 42 mV
off the overshoot at tt and fast_hot in the variants compared.
