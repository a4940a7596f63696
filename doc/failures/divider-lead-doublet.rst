Lead on the B-side divider against the overshoot
================================================

After enable the copies keep their largest current until B has charged, and the loop reacts late,
because TB follows B through R2A, R2B, the pair's gate capacitance and the distributed capacitance of
the divider strings. A larger C2A (B to TB) makes TB follow B sooner. Scratch copies of the extracted
netlists, startup and loop benches, no mismatch, tt / slow_cold / fast_hot:

==================== ======================== ======================= =======================
C2A                  Overshoot after enable   Start-up after enable   Core loop margin
==================== ======================== ======================= =======================
0.45 pF (design)     267 / 198 / 203 mV       2.17 / 2.76 / 1.90 us   59.9 / 64.2 / 52.2 deg
0.85 pF              177 / 188 / 135 mV       2.11 / 3.08 / 1.55 us   54.4 / 62.5 / 44.0 deg
1.35 pF              72 / 136 / 56 mV         2.47 / 2.54 / 2.11 us   45.6 / 54.9 / 34.2 deg
2.45 pF              0 / 52 / 0 mV            5.08 / 5.50 / 4.50 us   not run
==================== ======================== ======================= =======================

Cause: beyond flat compensation C2A is a pole-zero doublet at R2A C2A, 0.4 to 0.8 us, and VC then
approaches its final value from below along that slow time constant. The lead also raises the loop's
crossover, and fast_hot loses its margin. A Miller capacitor of 40 fF more brought the margin back
(59 / 66 / 49 degrees) at 85 / 137 / 58 mV, but the slow tail also lengthens the recovery at the end
of the supply ramp: with C2A of 0.9 pF, 20 fF more Miller capacitance and a 4/1 um limiter, the ramp
start-up read 3.07 us at fast_hot and 3.34 to 3.69 us at the four 1.98 V crossings.

Fix: not taken. C2A stays 0.45 pF.
