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
of a channel never meet. A row can hold several groups side by side, and they share the row's two
channels. A net with tracks in several channels is joined by a Metal2 spine beside the rows. Ports
are labelled on their Metal3 track in the top cell. PMOS sit in n-wells inside n-tie rings, under
one thick-oxide shape for each row, and NMOS groups sit in p-tie rings.

Trim
----

.. figure:: layout_trim.png

   ``cockcrowref_trim`` as drawn by ``make layout``, pictured by ``make layout-figures`` (``klayout -zz -r layout/figure.py``).

The 63 trim units form one row in chain order from TOP, segment 5 first, with a dummy unit at each
end. Each unit is the schematic's rppd of 1 x 3.58 um at a pitch of 2 um, and neighbours are joined
at alternate ends by Metal3 straps. The six switches sit in a row below, in the order of their
segments, inside a p-tie ring, with their gates on the channel below them (T0 to T5). Each switch is
64/0.45 um in two fingers of 32 um. They were drawn with eight fingers first, but extraction makes
each drawn finger a device, and the 48 switch devices took a large share of every run's time on the
extracted netlist; two fingers give 12, with the same width and on-resistance.

Amplifier
---------

.. figure:: layout_amp.png

   ``cockcrowref_amp`` as drawn by ``make layout``, pictured by ``make layout-figures`` (``klayout -zz -r layout/figure.py``).

The amplifier is 87.9 x 71.9 um in two rows of about 25 um each. The upper row holds the input pair
and the tail switch in one n-well, with the OUT capacitor XCO beside the well. The lower row holds
the load, the resets, the resistors and the Miller capacitor XCM.

The input pair and its balance fingers are one shared-diffusion device of 52 fingers of
20 x 0.7 um: 14 for XM1 (A, gate INP, drain D), 26 for XM2 (B, gate INN, drain OUT) and 12 for XM1C
(C, gate INP, drain TAIL). Every source strip is TAIL, and each drain strip is shared by two fingers
of the same device, except at the ends. The order is mirror symmetric about the centre of the pair ::

    A BB CC BB AA BB CC BB AA BB CC BB AA BB AA BB CC BB AA BB CC BB AA BB CC BB A

Read by gate, the fingers alternate in twos between INP and INN, so the 26 INP fingers interleave
with the 26 INN fingers and both gates see the same neighbours and the same well. The pairs of XM1
are the fourth, eighth and twelfth from each end, which keeps the spread of XM1 about the centre
close to that of XM2. Each end of the pair has a dummy finger of the same size with every terminal on
VDD. The tail switch XMT follows in the same well. XCO leads both plates to the channel above, where
the OUT drains already have their track.

In the lower row, the load devices are drawn as halves of 16/8 um in the order XMN1 XMN2 XMN2 XMN1,
so they share one centroid, and sit with XMR and XMRT in one p-tie ring. The two 10 kohm load
resistors stand side by side between dummies. The tail resistor XRT is folded into 15 segments of
0.5 x 19.405 um between dummies, no taller than the load resistors, so it sets no height of its own.
Each MIM capacitor brings its top plate out on TopMetal1 and down through TopVia1.

Core
----

.. figure:: layout_core.png

   ``cockcrowref_core`` as drawn by ``make layout``, pictured by ``make layout-figures`` (``klayout -zz -r layout/figure.py``).

The core is 190.4 x 227.2 um in three rows. The mirror row is at the top. Below it, the npn row
holds the npn array, the driver group and the mirror degeneration, from the left. The bottom row
holds the two dividers and R0 among R3, side by side. Both lower rows take their height from the
79.6 um resistor units, so the npn array and the driver group stand beside the degeneration in the
height that it sets.

- Mirror. Each copy (12/4 um) is drawn as two halves of 6/4 um, placed about the master as
  ``XMA XMB XMC XMM XMC XMB XMA``, so the three copies share one centroid. Every half sits in an
  n-well of its own, tied by its ring to the copy's source (SA, SB or SC), and the master XMM has
  its own well on VDD. A dummy half with every terminal on VDD closes each end, in its own well.
  The wells stand 2 um apart, above the 1.8 um that the kit asks between wells on different nets.
- npn array. The 36 units form a 6 x 6 square with Q1's four units at its centre, inside a ring of
  28 dummies with every terminal on VSS. Each unit's base and collector are joined beside it. Q1's
  nodes (A and VSS) run down their column on Metal2, and Q2's (B and EQ2) up on Metal4.
- Driver group. Beside the array, the driver and the two reset switches sit in a p-tie ring, next
  to RDEG (one segment of 0.5 x 67.9 um between dummies), C2A and CV.
- Degeneration. XRSA, XRSB and XRSC (14 units each) form one group of 42 units between dummies,
  in the order ``ABC`` seven times and then ``CBA`` seven times, so the group is mirror symmetric and
  the three centroids coincide.
- Resistors. R1A is interleaved with R2A and R1B with R2B, and R0 is spread among R3. Each group
  stands between dummy segments on VSS.

Channels. The rows are joined by channels of Metal3 tracks, one track for each net in each
channel, at a pitch of 0.9 um, with Metal2 spines at the right for nets that reach more than one
channel. The tracks of A and B have an empty pitch on each side, so their neighbours lie 1.4 um
away: at 0.5 um, B's tracks beside TA, MIRG and the copy sources held the start-up at slow_cold at
the edge of 3 us (failure note, start-up at slow_cold after the floorplan).

R1A and R2A have 15 units each and R1B and R2B 25. Two equal odd counts have no mirror symmetric
order, so each pair simply alternates. R1A leads its group and R1B leads its own, so R1's centroid
lies one pitch (1.5 um) to the left of R2's in both parts of the divider. The two tap ratios then
see the same offset, and a gradient along the row cancels between TA and TB to first order. R0's 8
units are spread evenly among R3's 23, symmetric about the centre of the group.

Unit resistor
~~~~~~~~~~~~~

Every matched resistor of the core (R1A, R1B, R2A, R2B, R0, R3, XRSA, XRSB, XRSC) is a series chain
of rppd segments of 1 x 79.6 um at a pitch of 1.5 um, and LVS merges the chain back into one
resistor. Because every segment carries its own two contact heads, the heads scale every matched
resistor alike. The script refuses a matched length that is more than 0.5 % away from a whole
number of segments. Other resistors are cut into the fewest segments of at most 80 um, each rounded
to the 5 nm grid, except XRT, which is cut at 20 um to fit the height of the amplifier's lower row.

============== ========== ======== ============ ============ =========== ===========
Resistor       Schematic  Segments Drawn length Drawn        Schematic   Drawn
               length                           segment      (tt)        (tt)
============== ========== ======== ============ ============ =========== ===========
R1A, R2A       1194.0 um  15       1194.0 um    79.6 um      306.83 kohm 307.81 kohm
R1B, R2B       1990.0 um  25       1990.0 um    79.6 um      511.34 kohm 513.02 kohm
R0             636.8 um   8        636.8 um     79.6 um      163.68 kohm 164.17 kohm
R3             1830.8 um  23       1830.8 um    79.6 um      470.43 kohm 471.97 kohm
XRSA, B, C     1114.4 um  14       1114.4 um    79.6 um      286.38 kohm 287.29 kohm
RDEG (0.5 um)  67.9 um    1        67.9 um      67.9 um      34.62 kohm  34.62 kohm
XRT (0.5 um)   291.1 um   15       291.075 um   19.405 um    147.96 kohm 149.91 kohm
============== ========== ======== ============ ============ =========== ===========

The values come from ngspice with the kit's rppd model at tt (res_typ, 27 C). Each drawn value is the
chain of segments between the resistor's two nets in ``build/extracted/cockcrowref_core.spice`` and
``build/extracted/cockcrowref_amp.spice``, written by
``signoff extract signoff/cockcrowref_core.toml cockcrowref_core`` (and the same for the amplifier),
against one device of the schematic's size. The deck was a scratch file under ``build/`` and is not
kept. The matched resistors are 0.30 to 0.33 % above the schematic, RDEG is equal, and XRT, with 30
contact heads, is 1.32 % above, which lowers the tail current by about as much. The ratios hold:
R3/R1 is 23/40 in the drawing and within 0.003 % of it in the schematic, and the drawn R1/R0 is
0.026 % above the schematic's. R0 gains 0.49 kohm, about half a trim unit, which the 27 C trim takes
up. The trim units, XRL1 and XRL2 are drawn as single devices of the schematic's size.

Results
-------

Each block has its own configuration of kind analog (``signoff/cockcrowref_{trim,amp,core}.toml``)
with the three corners of the specification, its GDS, capacitance extraction and one row on the
block alone, simulated on the extracted netlist. The figures below are from ``make layout`` and then
``signoff run signoff/cockcrowref_X.toml -j 2`` on each configuration, with every check passed
(extracted layout, no mismatch) and the core's planted fault caught by LVS.

============ ============= ========== =========== =======================================================
Block        Size (um)     Area (um2) LVS         Row, tt, slow_cold and fast_hot
============ ============= ========== =========== =======================================================
trim         131.1 x 61.1  8014       69 devices, LSB step 3.109, 3.111 and 3.097 % of the mid-code
                                      8 ports     resistance, at least 2.9 %
amplifier    87.9 x 71.9   6315       13 devices, offset from the width ratio 23.15, 19.74 and 27.37 mV,
                                      6 ports     at least 3 mV
core         190.4 x 227.2 43269      55 devices, VC where TA equals TB 475.6, 498.2 and 447.4 mV,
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
  R3 (VBE1/R1 + VT ln 8/R0), 475.6 mV at tt. The limits are derived in
  ``signoff/cockcrowref_core.toml``.

Magic DRC
~~~~~~~~~

Signoff's drc check runs only the KLayout deck on this kit, so ``make magic-drc`` adds Magic's full
rules. The Makefile lists the GDS of the five blocks and of the top cell ``cockcrowref``, each with
its top cell named as the file, and ``layout/magic_drc.py`` fails on any listed file that is missing.
Magic 8.3.629 runs in batch with the kit's magicrc, ``gds readonly true`` and the style drc(full) on
a flat copy of each top cell. The copy is needed because Magic's ``drc listall why`` re-checks only
the loaded cell's own shapes and the areas where its subcells interact. On a scratch top that places
the core and the amplifier side by side, a run of this script without the flat copy listed 648 LU.d
boxes, with boxes of the npn13G2 listed up to three times and eight npn13G2 left out, and none of the
16 MIM.e, in 351 s. Flat, the same top gives the 272 boxes of the two blocks in 32.5 s (below).

The kit's cells carry errors of their own in Magic's deck, so the check accepts those and nothing
else:

- Every kit cell placed under the listed top cells (the fixed npn13G2 and each PCell that
  ``layout/pcells.py`` wrote to ``build/layout/pcells``) is checked bare, flat, by the same script in
  one Magic session, which gives its count of error boxes per rule.
- Each error box of a top cell is charged to the kit cell instance that holds it. Where the outlines
  of two instances overlap, a box in both goes to the first, by cell name and place, whose bare count
  for that rule is not yet used up.
- A top cell passes when every box lies inside a kit cell instance and every instance shows only
  rules of its bare cell, each at most as many times as the bare cell does.

The check also fails when Magic cannot run or exits with an error, loads another cell, reads an
outline other than the one in the GDS, or prints no complete report, when the bare run fails or
misses a cell, and when a kit cell in a top cell differs in its shapes from the bare copy. It writes
``build/magic_drc/bare.rpt`` and, for each top cell, ``build/magic_drc/TOP.rpt`` with the boxes found
and allowed per rule and kit cell and then every box with its instance. Its parsing, the bare counts,
the allowance and the choice between overlapping instances are tested by ``tests/test_magic_drc.py``
on the reports in ``tests/cases/magic_drc``.

The counts below are from ``make magic-drc`` on commit 344ab84 after ``make layout``, held to two
cores. Magic gives these bare counts:

======================== =================================================
Kit cell                 Bare error boxes
======================== =================================================
npn13G2                  4 LU.d and LU.d1
cmim, each of four sizes 4 MIM.e
nmosHV                   2 LU.b (16/8 and 1/0.45 um), 5 (40/1 um, 4 fingers),
                         3 (64/0.45 um, 2 fingers)
pmosHV                   2 LU.a (one finger), 53 (the 52-finger pair)
rppd, each of five sizes none
======================== =================================================

========= =========== ============================================================= ========
Block     Error boxes Where                                                         Time (s)
========= =========== ============================================================= ========
trim      0                                                                         7.8
amplifier 8           MIM.e, four around each cmim (XCO and XCM)                    17.9
core      264         LU.d and LU.d1, four on the ring of each of the 64 npn13G2    11.5
                      (36 units and 28 dummies), and MIM.e, four around each cmim
                      (XC2A and XCV)
========= =========== ============================================================= ========

Every instance stays within its bare counts, so the three drawn blocks pass. The MOS cells' LU.a and
LU.b errors (no tie within 20 um of the diffusion) are cleared in the blocks by their tie rings. The
bare run of the 19 kit cells took 8.2 s, and ``make magic-drc`` with ``make layout`` took 48 s of
wall time. The buffer, the enable logic and the top cell are not drawn yet, so ``make magic-drc``
fails on their missing GDS, and ``make test`` stops there.

Two scratch tops made with gdstk from the blocks of the same commit, in a temporary folder and not
kept, checked the hierarchy. The one with the core and the amplifier side by side, its kit cells
three levels down, passed with 272 boxes (256 LU.d and LU.d1, 16 MIM.e) in 32.5 s, with a bare run of 17 cells
in 7.5 s. A copy with a 0.1 um Metal1 square in open space and a 0.1 um Metal2 square inside an
npn13G2 failed, with two M1.a and one M1.d box outside every kit cell and two M2.a and one M2.d box
in the npn13G2, which has neither rule bare.

Run flat, the bare npn13G2 shows no CntB.h1. The two thin CntB.h1 boxes that the script of commit
23ccbc7 reports on its contact bars without the flat copy (the cell keeps part of its shapes in a
subcell) are gone, so the Metal1 that ``layout/draw.py`` widens over the bars in the array is not
needed for this check. The layout was left as drawn.

Planted fault
~~~~~~~~~~~~~

``tests/faults/q1_unit_on_q2.patch`` makes the script take the first place of the centre square from
Q2's list, so one of Q1's places is wired as a Q2 unit. The core's configuration lists it with
``build = "make layout"``, and LVS refuses the layout (Q1 with 3 units and Q2 with 33).

Figures
~~~~~~~

The pictures in this document are generated from the GDS by ``klayout -zz -r layout/figure.py``
after ``make layout``. Each carries a line that names the script and the GDS it came from.
