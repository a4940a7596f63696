Start-up margin after the buffer and the enable were drawn
==========================================================

With all five blocks simulated from their extracted layouts, the models configuration read 2.603 us
after enable at slow_cold sample 3, against the project's 2.55 us row (sign-off run of 9a7d29e). The other 59 samples read
1.366 to 2.494 us, and the specification's 3 us row is met.

Cause: the extracted buffer and enable replace two schematics, so the devices come in another order
and every sample draws its mismatch afresh. The untrimmed output of slow_cold sample 1 moved from
613.4 to 606.5 mV, and at 8ed1812 the first three slow_cold samples had read 2.497, 2.424 and
2.400 us. The new sample 3 is a draw whose core loop undershoots after the burst. VC comes back
through its final value 1.2 us after enable and falls 1.5 mV below it 0.2 us later, with MIRG 0.45 mV
above its own and the buffer's filtered gate BG still 2.6 mV low. VREF follows VC and stays more than
1 mV low until 2.58 us after enable. Sample 1 of the same run undershoots by 0.85 mV and settles at
2.49 us. The settle time at slow_cold is decided by whether this small undershoot crosses the band's
edge (design notes, crossed corners), so a new draw can move the worst sample by 0.1 us. These
waveforms are from a scratch copy of the startup deck that saves VC, AO, MIRG, BG and the taps, run on
the same netlists for slow_cold samples 1 to 3.

Two scratch probes on the buffer's filter resistor XRF, drawn and extracted, read the settle time from
the same records with the same 1 mV band. Half of XRF (0.5 Mohm) gave 2.87 to 2.92 us on samples 1 to 3.
One and a half times XRF gave 2.45 to 2.57 us, on draws that moved once more, because the resistor's
segments changed. Neither was taken.

Fix: not taken in this step. The undershoot is the core loop's own recovery at slow_cold, which the
second wake-up design (a faster recovery at slow_cold and a soft start of the buffer) must shorten.
The row stays binding and stands in the pending list with this figure.
