Start-up at slow_cold at the edge after the floorplan
=====================================================

With the core's rows first drawn as mirror, npn and resistor rows joined by channels of Metal3
tracks at a 0.9 um pitch, start-up after enable at slow_cold took 2.963 us without mismatch and
2.978 us on the worst of 20 samples, against 2.80 us on the earlier floorplan (``signoff run
signoff/cockcrowref.toml`` on the working tree of that floorplan, extracted core). The core loop's
margin at fast_hot fell to 45.5 degrees against a limit of 45, and the overshoot after enable at tt
rose from about 258 to 301 mV.

Cause: in the channels, B's tracks ran 0.5 um from those of TA, MIRG, EQ2 and the copy sources SB
and SC, and the extraction gave B 166 fF against A's 78 fF, with 10.6 fF to TA, 23.7 fF to MIRG,
15.3 and 13.9 fF to SB and SC and 42.8 fF to EQ2. After the main overshoot VREF rings, and at
slow_cold its third extremum was +1.17 mV, 2.8 us after enable: just outside the 1 mV band, so the
settle time was set by that peak. Removing single couplings from a copy of the extracted netlist and
rerunning the startup deck at slow_cold without mismatch (ngspice on the copied run folder, decks
not kept) gave:

======================================= ============ ==========================
Coupling removed                        Settle (us)  Third extremum (mV)
======================================= ============ ==========================
none                                    2.963        +1.17
B to TA (10.6 fF)                       2.691        +0.69
B to MIRG (23.7 fF)                     2.699
B to SB and SC (29.2 fF)                2.699
B to EQ2 (42.8 fF)                      2.927
every capacitor on B                    2.725
======================================= ============ ==========================

The settle time jumps because the ring's small late peak crosses the band edge; any of the
couplings that feed the moving nets into B is enough to hold it there.

Fix: ``layout/draw.py`` gives the tracks of A and B an empty pitch on each side (``spaced``), which
moves their neighbours 1.4 um away. Without mismatch, start-up at slow_cold fell to 2.680 us and at
tt from 2.056 to 2.015 us, the overshoot at tt from 300 to 275 mV, and the core loop's margin at
fast_hot rose to 52.2 degrees (``signoff sim ... startup loop --samples 0``, extracted). The core
grew by 9 um in height.
