Trim bench swept one temperature
================================

The first trim bench reported tc_ppm = 0 at typical. All seven sweep readings were 600.144 mV.

Cause: each reading ran ``alterparam``, then ``option temp``, then ``reset``. ngspice's ``reset``
brings back the deck's own temperature, so every reading ran at 27 C.

Fix: the temperature is now set after ``reset``, and the bench's log shows each temperature of the
sweep in turn. The same sample then gave 21.8 ppm/C, and the design was re-centred from there.
