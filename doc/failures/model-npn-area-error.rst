Trim yield from an npn error held constant over temperature
===========================================================

The first yield run of the model drew the npn arrays' saturation-current errors as fixed shifts of
VBE, the same at every temperature. It gave 97.3 % (tt), 97.6 % (slow_cold) and 96.7 % (fast_hot)
of 1000 circuits inside the coefficient row, with coefficients up to 132 ppm/C, where no sample of
the transistors' 60 mismatch runs exceeded 38 ppm/C.

Cause: a saturation-current error moves VBE by n VT ln(1 + error), which is PTAT, and the one
PTAT trim removes it. Held constant, the largest error of the model (Q1's four units, 5 % at one
sigma, 1.3 mV) turned into slope after trim.

A second run had changed something else first: the loads' threshold offsets, which the first run
took at the pair's weight, were weighted by their gm against the pair's from a block simulation of
the diode-connected devices (amplifier 0.77 to 0.51 mV, buffer 1.34 to 0.67 mV at one sigma). It
gave 98.6, 98.7 and 98.8 % with coefficients up to 112 ppm/C.

Fix: the model carries each array's error as a relative area, and the VBE shift follows VT at every
temperature (``model/reference.py``). The third run gave every circuit inside both rows, with a
worst coefficient of 74 ppm/C (the record in the trim yield note).
