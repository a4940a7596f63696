Planted pair fault voided its run instead of failing the row
============================================================

CI on the commit that first drew the core, amplifier and trim failed in the fault check: with the
input pair's drains swapped (``tests/faults/swapped_pair_drains.patch``), VREF ended at 0.977 V at tt,
and the startup bench's figure script refused the record, since its settling measure accepts only a
final value from 0.3 to 0.9 V. A refused record voids the run, so function_typical had no value
rather than a failing one, and the fault did not count as caught.

Cause: the script treated an output in no working state as an unreadable record. The output is
readable; it is the settle time against it that means nothing.

Fix: when an enable ends outside 0.3 to 0.9 V, ``benches/figures.py startup`` gives that final
value as ``vref_mv``, with each enable's final value, the supply current and the tail delay, and
leaves out the settle times and the overshoot, so the rows on them get no value and fail as
unmeasured (tests in ``tests/test_figures.py``). In the fault check of the full run, VREF reads
976.5 mV at tt after each of the three enables, and function_typical fails. A patched copy of an
intermediate layout (``signoff sim ... startup --corner tt --samples 0``) read 199 mV and drifting
instead: with the sign of its feedback turned, the working point near 600 mV is unstable, and where VREF
ends depends on small differences of layout and solver tolerance. Both lie far outside 560 to
640 mV. The patch's own text said that the fault holds the core in its zero-current state, which
neither run showed, and now says only that the core does not come to its working point.
