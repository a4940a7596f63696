Nodes left to leakage in power-down
===================================

The amplifier's tail node sat near 0.47 V in power-down, set only by leakage, and a later check of
every inner node (``tools/pdnodes.py``, 26 us into power-down after a 5 us burst) found the buffer's
diode node D at 0.13 V at typical.

Cause: neither node had a device that drives it when EN is low. The amplifier's tail device and the
buffer's tail are off, the pair's gates are at VSS, and a diode-connected load holds its node only
through its own subthreshold current.

Fix: 1/0.45 um NMOS switches on ENB hold the amplifier's TAIL, the buffer's TAIL and the buffer's D
at VSS (XMRT in both, XMRD in the buffer, which gained an ENB port). Every inner node now lies
within 1 mV of a rail in power-down at the three corners.
