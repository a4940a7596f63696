Amplifier sweep in a false state after a deck change
====================================================

Commit bffbd33 let the model's amplifier sweep over temperature share its circuit with the amplifier
deck, and with it the amplifier's supply went through a 0 V source and the taps started from node
A's level at -20 C instead of 0.6 V. The extracted runs of the sign-off configuration were not
moved, but ``make yield`` on the schematics then stopped at fast_hot: at 10 C the sweep's first
operating point settled with AO at 1.957 V, 23 mV under the supply, and stayed there over the whole
sweep, so the model found no working point.

Cause: the sweep starts from an operating point without a nodeset, and the amplifier with its
driver has a second DC solution with the output at the rail. Which one ngspice finds depends on the
starting values and the order of the elements, and the 0 V source was enough to move it.

Fix: the temperature sweep's deck is again the one that ``make yield`` and the sign-off runs had
used (supply straight on the amplifier, taps from 0.6 V), and only the dividers and the driver are
shared with the amplifier deck. ``make yield`` gives the recorded note again, figure for figure, and
the model bench at tt prints the figures of the run that the README names.
