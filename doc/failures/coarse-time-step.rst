Settle time read late with coarse time steps
============================================

To shorten CI, the startup, powerup and powerdown decks were run with a largest time step of 50 ns.
At tt this moved the settle time by 3 ns against 10 ns steps, but at slow_cold, on the extracted
core without mismatch, it read 3.052 us where 10 ns steps read 2.963 us and 5 ns steps 2.960 us:
late by 90 ns, which would have failed the 3 us row on a circuit that meets it.

Cause: at slow_cold the settle time is set by a small late ringing peak near the 1 mV band edge
(see the note on start-up at slow_cold after the floorplan), and a coarse step smears that peak.
A step of 20 ns still read 12 ns late, 15 ns read 5 ns late.

Fix: the decks keep 10 ns steps and take their speed from the tolerance instead: with reltol 1e-3
in the deck's own option line in place of 1e-4, the settle time at slow_cold moved by 0.4 ns
(2.9626 against 2.963 us) and the run took about a fifth less time. The trim bench keeps 50 ns steps
for its readings, since it reads only the settled value at 6 us and checks that the last tenth of
the record is flat, and reltol 1e-4 for its operating points.
