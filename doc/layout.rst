cockcrowref layout
==================

The core, the amplifier and the trim are drawn by one gdstk script, ``layout/draw.py``, from the
kit's devices. ``layout/pcells.py`` first generates each distinct device once with the kit's KLayout
PCells (library SG13_dev, one cell at a time) and copies the kit's fixed npn13G2 cell, because a
generated npn fails the kit's DRC deck. ``make layout`` runs both and writes
``build/layout/cockcrowref_{core,amp,trim}.gds``, each with its top cell named as the block.

The script reads device sizes and nets from the netlists in ``ip/`` each time it runs and places
devices by instance name, so a size change needs no edit. It stops with the names of any schematic
devices that it has not drawn, and with the reason when a size cannot be drawn as planned (a matched
resistor off the unit, or finger counts with no symmetric pattern).

Every block follows the same plan. Devices sit in rows, and each row has a channel of Metal3
tracks above and below it, one track for each net that the row reaches there. A terminal goes to
the channel below on Metal2 or to the channel above on Metal4, so drops from the rows on either side
of a channel never meet. A net with tracks in several channels is joined by a Metal2 spine beside
the rows. Ports are labelled on their Metal3 track in the top cell. PMOS sit in n-wells inside
n-tie rings, under one thick-oxide shape for each row, and NMOS groups sit in p-tie rings.

Trim
----

.. figure:: layout_trim.png

   ``cockcrowref_trim`` as drawn by ``make layout``, pictured by ``klayout -zz -r layout/figure.py``.

The 63 trim units form one row in chain order from TOP, segment 5 first, with a dummy unit at each
end. Each unit is the schematic's rppd of 1 x 3.58 um at a pitch of 2 um, and neighbours are joined
at alternate ends by Metal3 straps. The six switches sit in a row below, in the order of their
segments, inside a p-tie ring, with their gates on the channel below them (T0 to T5).

Amplifier
---------

.. figure:: layout_amp.png

   ``cockcrowref_amp`` as drawn by ``make layout``, pictured by ``klayout -zz -r layout/figure.py``.

The input pair and its balance fingers are one shared-diffusion device of 52 fingers of
20 x 0.7 um: 14 for XM1 (A, gate INP, drain D), 26 for XM2 (B, gate INN, drain OUT) and 12 for XM1C
(C, gate INP, drain TAIL). Every source strip is TAIL, and each drain strip is shared by two fingers
of the same device, except at the ends. The order is mirror symmetric about the centre of the pair ::

    A BB CC BB AA BB CC BB AA BB CC BB AA BB AA BB CC BB AA BB CC BB AA BB CC BB A

Read by gate, the fingers alternate in twos between INP and INN, so the 26 INP fingers interleave
with the 26 INN fingers and both gates see the same neighbours and the same well. The pairs of XM1
are the fourth, eighth and twelfth from each end, which keeps the spread of XM1 about the centre
close to that of XM2. Each end of the pair has a dummy finger of the same size with every terminal on
VDD. The tail switch XMT follows in the same well.

The lower row holds the load, the two resets and the resistors. The load devices are drawn as
halves of 16/8 um in the order XMN1 XMN2 XMN2 XMN1, so they share one centroid, and sit with XMR and
XMRT in one p-tie ring. The two 10 kohm load resistors stand side by side between dummies. The tail
resistor XRT is folded into 15 segments of 0.5 x 19.405 um, no taller than the load resistors, and
the MIM capacitor XCO brings its top plate out on TopMetal1 and down through TopVia1.

Core
----

.. figure:: layout_core.png

   ``cockcrowref_core`` as drawn by ``make layout``, pictured by ``klayout -zz -r layout/figure.py``.

From the top, the core holds the mirror row, two rows of mirror degeneration, the npn array with
the driver group beside it, and four rows of the divider and PTAT resistors.

- Mirror. Each copy (12/4 um) is drawn as two halves of 6/4 um, placed about the master as
  ``XMA XMB XMC XMM XMC XMB XMA``, so the three copies share one centroid. Every half sits in an
  n-well of its own, tied by its ring to the copy's source (SA, SB or SC), and the master XMM has
  its own well on VDD. A dummy half with every terminal on VDD closes each end, in its own well.
  The wells stand 2 um apart, above the 1.8 um that the kit asks between wells on different nets.
- Degeneration. XRSA, XRSB and XRSC (32 units each) are split into two rows of 16 units of each,
  in the order ``ABCCBA``, repeated and mirrored, so the row is mirror symmetric.
- npn array. The 36 units form a 6 x 6 square with Q1's four units at its centre, inside a ring of
  28 dummies with every terminal on VSS. Each unit's base and collector are joined beside it. Q1's
  nodes (A and VSS) run down their column on Metal2, and Q2's (B and EQ2) up on Metal4.
- Driver group. Beside the array, the driver and the two reset switches sit in a p-tie ring, next
  to RDEG (three segments of 0.5 x 22.635 um between dummies) and C2A.
- Resistors. R1A is interleaved with R2A in one row, R1B with R2B in two rows, and R0 among R3 in
  the last row. Each row ends in a dummy segment on VSS at both ends.

Where both counts of a row are even, the order is mirror symmetric. R1A and R2A have 35 units each,
so they simply alternate, and the centroid of R1A lies half a pitch (0.75 um) to the left of that of
R2A. R1B and R2B (59 units each) take 30 units each in the first row and 29 in the second, and the
second row starts with R2B, so the two half-pitch offsets nearly cancel. R0's 19 units are spread
evenly among R3's 54, symmetric about the centre of the row.

Unit resistor
~~~~~~~~~~~~~

Every matched resistor of the core (R1A, R1B, R2A, R2B, R0, R3, XRSA, XRSB, XRSC) is a series chain
of one rppd segment of 1 x 33.89 um at a pitch of 1.5 um, and LVS merges the chain back into one
resistor. Because every segment carries its own two contact heads, the heads scale every matched
resistor alike. The script refuses a matched length that is more than 0.5 % away from a whole
number of segments. Other resistors are cut into the fewest segments of at most 30 um (20 um for
XRT), each rounded to the 5 nm grid.

============== ========== ======== ============ ============ =========== ===========
Resistor       Schematic  Segments Drawn length Drawn        Schematic   Drawn
               length                           segment      (tt)        (tt)
============== ========== ======== ============ ============ =========== ===========
R1A, R2A       1186.15 um 35       1186.15 um   33.89 um     304.81 kohm 307.19 kohm
R1B, R2B       1999.51 um 59       1999.51 um   33.89 um     513.78 kohm 517.84 kohm
R0             643.91 um  19       643.91 um    33.89 um     165.50 kohm 166.76 kohm
R3             1830.06 um 54       1830.06 um   33.89 um     470.24 kohm 473.95 kohm
XRSA, B, C     1084.48 um 32       1084.48 um   33.89 um     278.69 kohm 280.86 kohm
RDEG (0.5 um)  67.9 um    3        67.905 um    22.635 um    34.621 kohm 34.903 kohm
XRT (0.5 um)   291.1 um   15       291.075 um   19.405 um    147.96 kohm 149.91 kohm
============== ========== ======== ============ ============ =========== ===========

The values at tt come from ngspice with the kit's rppd model. Each drawn value is the chain of
segments that ``signoff extract`` finds between the resistor's two nets in
``build/extracted/cockcrowref_{core,amp}.spice``, against one device of the schematic's size
(scratch deck under ``build/``, not kept). The matched resistors are 0.76 to 0.79 % above the
schematic, RDEG 0.81 % and XRT 1.32 %. The ratios hold: R3/R1 is 54/94 in the drawing and within
0.003 % of it in the schematic, and the drawn R1/R0 is within 0.03 % of the schematic's. R0 gains 1.26 kohm, about 1.3 trim units,
which the 27 C trim takes up. XRT's extra 1.3 % lowers the tail current by about as much. The trim
units, XRL1 and XRL2 are drawn as single devices of the schematic's size.

Results
-------

Each block has its own configuration of kind analog (``signoff/cockcrowref_{trim,amp,core}.toml``)
with the three corners of the specification, its GDS, capacitance extraction and one row on the
block alone, simulated on the extracted netlist. The figures below are from
``signoff run signoff/cockcrowref_X.toml`` on each configuration, with every check passed (extracted
layout, no mismatch).

============ ============= ========== =========== =======================================================
Block        Size (um)     Area (um2) LVS         Row, tt, slow_cold and fast_hot
============ ============= ========== =========== =======================================================
trim         131.1 x 37.1  4868       69 devices, LSB step 3.108, 3.112 and 3.095 % of the mid-code
                                      8 ports     resistance, at least 2.9 %
amplifier    92.4 x 71.0   6555       12 devices, offset from the width ratio 23.15, 19.74 and 27.37 mV,
                                      6 ports     at least 3 mV
core         127.6 x 371.8 47440      54 devices, VC where TA equals TB 473.9, 496.7 and 445.5 mV,
                                      9 ports     within 420 to 520 mV
============ ============= ========== =========== =======================================================

Areas are signoff's CELL.area_um2. The kit's KLayout deck finds no violation in any block (signoff's
drc check, in which density and antenna rules are not run). In LVS the dummies drop out, because
every terminal of each is on one net.

Benches
~~~~~~~

- ``benches/block_trim.sp`` feeds two copies of the trim, at codes 32 and 33, from 94 mV through
  the fixed part of R0, as the Q2 emitters do, with the pins driven through 1 kohm. The mid-code
  resistance is 30.72 kohm at tt (28.03 at fast_hot, 33.45 at slow_cold), and the step is 955 ohm.
  At code 32, 31 units remain in the chain, so the ideal step is 1/31 of the mid-code resistance.
  The row asks for 0.9 of that, which leaves the switch 0.1 of a unit whatever the unit's size.
- ``benches/block_amp.sp`` feeds the pair from two dividers like R1 and R2, with A at its level at
  tt (611 mV), and loads OUT with the core's degenerated driver. A DC sweep of the B side finds
  where OUT equals D. The offset is 23.15 mV at tt, near n VT ln(26/14), and the gain 49.5 dB there.
  The row's 3 mV is six sigma of a random offset of 0.48 mV, worked out from the kit's mismatch
  coefficients for the new pair and load in ``signoff/cockcrowref_amp.toml``.
- ``benches/block_core.sp`` drives AO through 1 kohm from a swept source, with the amplifier's
  schematic on the taps and the trim's at mid-code on E2. A DC sweep from the top finds the first
  point where TA equals TB. There the built-in offset no longer adds to VP, so VC falls to
  R3 (VBE1/R1 + VT ln 8/R0), 473.9 mV at tt. The limits are derived in
  ``signoff/cockcrowref_core.toml``.

Magic DRC
~~~~~~~~~

Signoff's drc check runs only the KLayout deck on this kit, so ``make magic-drc`` adds Magic's full
rules. ``layout/magic_drc.py`` runs Magic 8.3.629 in batch on each built GDS with the kit's magicrc,
``gds readonly true``, ``drc on`` and the style drc(full). It writes the counts by rule and every
error box to ``build/magic_drc/BLOCK.rpt`` and fails unless each box lies inside an instance of a kit
cell of the block (the fixed npn13G2 or a cmim PCell). It also fails when Magic cannot run, loads
another cell or prints no complete report. Its parsing and containment are tested by
``tests/test_magic_drc.py`` on the reports in ``tests/cases/magic_drc``.

========= =========== ===================================================================
Block     Error boxes Where
========= =========== ===================================================================
trim      0
amplifier 4           MIM.e, around the cmim of XCO
core      260         LU.d, four on the ring of each of the 64 npn13G2 (36 units and 28
                      dummies), and MIM.e, four around the cmim of XC2A
========= =========== ===================================================================

Every box lies inside a kit cell, so the check passes on all three blocks. The same rules appear on
the bare cells. Magic run the same way on ``build/layout/pcells/npn13G2.gds`` finds four LU.d and
two CntB.h1, and on each cmim cell four MIM.e (scratch run). CntB.h1 on the npn13G2 contact bars is
cleared in the array by Metal1 that the script adds over them. A Metal1 square of 0.1 um added to
the core's top cell in a scratch copy gave two M1.a boxes and one M1.d box outside every kit cell,
and the check failed.

Planted fault
~~~~~~~~~~~~~

``tests/faults/q1_unit_on_q2.patch`` makes the script take the first place of the centre square from
Q2's list, so one of Q1's places is wired as a Q2 unit. The core's configuration lists it with
``build = "make layout"``, and LVS refuses the layout (Q1 with 3 units and Q2 with 33).

Figures
~~~~~~~

The pictures in this document are generated from the GDS by ``klayout -zz -r layout/figure.py``
after ``make layout``. Each carries a line that names the script and the GDS it came from.
