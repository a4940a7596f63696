Higher tap ratio lost loop margin
=================================

Raising the tap ratio k from 0.62 to 0.70, 0.75 or 0.85 gives the pair more headroom and lowers the
gain from the amplifier's offset to VREF, which falls as 1/k. The core loop's margin fell from 42 to
36, 32 and 29 degrees at typical (loop bench, scratch copies with the pair's bulk on its source).

Cause: with a small R1a the tap TA follows node A closely, so the positive path through A no longer
fades above the crossover. Together with the pole at node B this moves the loop's right-half-plane
zero down towards the crossover.

Fix: the tap ratio stays near 0.62 (59 of 94 units now).
