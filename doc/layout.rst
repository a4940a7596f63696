cockcrowref layout
==================

All five blocks (core, amplifier, trim, buffer and enable) are drawn by one gdstk script,
``layout/draw.py``, from the kit's devices. ``layout/pcells.py`` first generates each distinct device
once with the kit's KLayout PCells (library SG13_dev, one cell at a time) and copies the kit's fixed
npn13G2 cell, because a generated npn fails the kit's DRC deck. ``make layout`` runs both and writes
``build/layout/cockcrowref_{core,amp,trim,buffer,enable}.gds``, each with its top cell named as the
block.

The script reads device sizes and nets from the netlists in ``ip/`` each time it runs and places
devices by instance name, so a size change needs no edit. It stops with the names of any schematic
devices that it has not drawn, and with the reason when a size cannot be drawn as planned (a matched
resistor off the unit, or finger counts with no symmetric pattern).

Every block follows the same plan. Devices sit in rows, and each row has a channel of Metal3
tracks above and below it, one track for each net that the row reaches there. A terminal goes to
the channel below on Metal2 or to the channel above on Metal4, so drops from the rows on either side
of a channel never meet. A row can hold several groups side by side, and they share the row's two
channels. A net with tracks in several channels is joined by a Metal2 spine beside the rows. Each
port's first track runs on to the block's left edge (the core's to its right edge), where its pin
and label sit on Metal3 in the top cell, so the top cell can route to every block from a channel
beside it. PMOS sit in n-wells inside n-tie rings, under one thick-oxide shape for each row, and NMOS
groups sit in p-tie rings.

Macro
-----

.. figure:: layout_macro.png

   ``cockcrowref`` as assembled by ``make layout``, pictured by ``make layout-figures``.

``layout/top.py`` assembles the macro ``cockcrowref`` from the five drawn blocks and writes
``build/layout/cockcrowref.gds`` and its LEF abstract ``build/layout/cockcrowref.lef``. It reads
each block's GDS, finds the pins on its edge, and takes the macro net of every block port from the
instance lines of ``ip/cockcrowref.spice``, so the GDS always matches the schematic top.

Floorplan
~~~~~~~~~

The floorplan was sketched from the drawn blocks' sizes before the script was written, and it sets
the macro's area. The core is the largest block and has all of its pins on its right edge, so it
stands on the left. The other four blocks form a column on the right with their pins on their left
edges, and every net between blocks runs in one vertical channel between the two. ::

    <------------------------------ 367.2 um ------------------------------>
    +-----------------------------------------------------------------------+  ^
    |  VSS ring (Metal4) over the substrate tie, VDD ring (Metal5) inside   |  |
    |  +-------------------------+ +---------+ +-------------------------+  |  |
    |  | core 190.4 x 227.2      | | channel | | enable 28.6 x 17.3      |  |  |
    |  |                         | | 21.9 um | | amplifier 87.9 x 74.7   |  |  |
    |  | mirror row              | |         | | risers 9.0 um           |  |  |
    |  | npn array, driver row   | | 17      | | buffer, turned,         |  | 300.6 um
    |  | resistor row            | | tracks  | |   135.3 x 116.9         |  |  |
    |  +-------------------------+ |         | |                         |  |  |
    |    free strip, 55.8 um       |         | | trim 131.1 x 61.1       |  |  |
    |                              +---------+ +-------------------------+  |  |
    +--VSS-VDD--------------------- VREF EN TRIM5..TRIM0 -------------------+  v

- Width: 8.8 um of rings on each side, the core's 190.4 um, 1 um, the channel's 21.9 um, 1 um and the
  turned buffer's 135.3 um, which is the widest block of the column.
- Height: the column's 283.0 um and 8.8 um of rings above and below. The column holds the enable, the
  amplifier, the buffer's risers, the turned buffer and the trim, with 2 um gaps. It is taller than
  the core, which stands at the top and leaves a free strip of 55.8 um below it.
- Area: 367.2 x 300.6 um, 110,371 um2. The buffer's common tail made the macro 4.2 um wider, 5.5 um
  taller and 3.0 % larger than with the soft start's first buffer (363.0 x 295.1 um, 107,122 um2),
  and 24.2 % larger than before the soft start (363.0 x 244.8 um, 88,876 um2, with the core setting
  the height). The buffer grew from 111.4 x 128.3 um to 116.9 x 135.3 um, because the gate filter's
  XRB adds 973 um2 of rppd. The plan's estimate was about 80,000 um2, and the macro before the soft
  start already came out 11 % above it, because the trim, 131 um long, sets the column's width, and
  the rings and the channel take 17.6 um and 23.9 um of the width.

The buffer is 116.9 x 135.3 um, set by its resistor row (see Buffer below). It is placed a quarter
turn clockwise, with its pins facing up, so it takes 116.9 um of the column's height and its risers
9.0 um more, and its 135.3 um set the column's width. The length of its resistor segments trades
the two. Cut at 70 um, the buffer was 134.1 x 129.9 um, no wider than the trim when turned, and the
macro 363.0 x 317.8 um (115,363 um2). Cut at 75 um it gives the smallest macro of the cuts tried
from 70 to 78 um at which every chain has an even number of segments. Upright, the
buffer would take 135.3 um and a 2 um gap, and the macro would be 11.4 um taller and 4.2 um
narrower, about 2,900 um2 more.
Each of its pins continues up on Metal3 past the block's edge, drops to Metal2 and rises to a Metal3
track of its own above the buffer, which runs left into the channel. Its eight pins carry seven
macro nets (OUT and FB are both VREF), and each net takes 0.9 um of the risers' height.

Supplies and substrate
~~~~~~~~~~~~~~~~~~~~~~

VSS runs in a 3 um ring on Metal4 1 um inside the macro's edge, and VDD in a 3 um ring on Metal5
inside it. A 2 um trunk of each runs the length of the channel on Metal2 and joins its ring at the
top and at the bottom through two via stacks. Every block takes VDD and VSS from the trunks at its own
pins, so the supplies reach the blocks between them as well as around them. One p-tie ring, under
the VSS ring and joined to it every 20 um, is the macro's only substrate tie. Every tie inside the
blocks (the guard rings of the npn array and of the amplifier's pair, and the NMOS rings) is on VSS
as well, so the substrate is one net. TopMetal1 carries only the MIM top plates inside the blocks,
and TopMetal2 is not used, so the radio can route over the macro on TopMetal2.

Channel
~~~~~~~

The channel holds one Metal2 track for each net, from left to right VSS, TA, TB, AO, ENB, E2, VC,
MIRG, VDD, VREF, EN and TRIM5 to TRIM0. Each pin reaches its track by a Metal3 stub, and a track runs
only between the pins that it joins. The script refuses a floorplan in which stubs of two nets come
within 0.3 um of each other. TA and TB keep an empty pitch on each side, as A and B do in the core.
They lie between the VSS trunk and AO, at least 4.9 um from MIRG and 5.8 um from the VDD trunk, and
cross the other tracks only at right angles on their stubs. The longest routes between blocks are
MIRG (116 um, from the core's channel below the npn row up to the enable), ENB (99 um) and TA
(78 um, from below the npn row up to the amplifier's inputs). TB and AO leave the core above the npn
row, beside the amplifier's pins, and run 24 um and 14 um.

Pins and abstract
~~~~~~~~~~~~~~~~~

============ ======= ========================================================
Pin          Layer   Place on the lower edge
============ ======= ========================================================
VSS          Metal4  3 um tab from the VSS ring, x = 10.8 um
VDD          Metal5  3 um tab from the VDD ring, x = 16.8 um
VREF         Metal2  end of its channel track
EN           Metal2  end of its channel track
TRIM5..TRIM0 Metal2  ends of their channel tracks, 0.89 um apart
============ ======= ========================================================

Every pin is a shape on its metal's pin layer with a label in the top cell, at the lower edge. The
macro's outline is drawn on prBoundary. The LEF abstract gives the outline, each pin on its metal,
and an obstruction on Metal1 to TopMetal1 over the whole macro above the 1 um strip at the lower edge
that only the pin tabs cross. It is committed as ``ip/cockcrowref.lef``, and the macro's sign-off
checks that it equals the one that the script writes and that it is true of the GDS.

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

The amplifier is 87.9 x 74.7 um in two rows of about 25 um each. The upper row holds the input pair
and the tail switch in one n-well, with the OUT capacitor XCO beside the well. The lower row holds
the load, the resets, the resistors and the Miller capacitor XCM.

A p-tie guard ring on VSS surrounds the pair's n-well, 0.6 um outside the well's edge, and is led to
VSS in the channel above. It gives the current that the well couples into the substrate when the
supply moves a short path to VSS, away from the load row below. The ring added 2.8 um to the height of
the block. The width is set by the lower row and did not change.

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
  nodes (A and VSS) run down their column on Metal2, and Q2's (B and EQ2) up on Metal4. The whole
  8 x 8 square sits inside a closed p-tie guard ring on VSS. In the built GDS its Activ merges into
  one ring of 0.6 um around all 64 cells, contacted along every side, so it was left as drawn.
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
to the 5 nm grid, except XRT, which is cut at 20 um to fit the height of the amplifier's lower row,
and the buffer's resistors, which are cut at 75 um. Every buffer chain then has an even number of
segments, and XRF and XRB share one segment length.

=================== ========= ======== ============ ========= ============ ============
Resistor            Schematic Segments Drawn length Drawn     Schematic    Drawn
                    length                          segment   (tt)         (tt)
=================== ========= ======== ============ ========= ============ ============
R1A, R2A            1194.0 um 15       1194.0 um    79.6 um   306.83 kohm  307.81 kohm
R1B, R2B            1990.0 um 25       1990.0 um    79.6 um   511.34 kohm  513.02 kohm
R0                  636.8 um  8        636.8 um     79.6 um   163.68 kohm  164.17 kohm
R3                  1830.8 um 23       1830.8 um    79.6 um   470.43 kohm  471.97 kohm
XRSA, B, C          1114.4 um 14       1114.4 um    79.6 um   286.38 kohm  287.29 kohm
RDEG (0.5 um)       67.9 um   1        67.9 um      67.9 um   34.62 kohm   34.62 kohm
XRT (0.5 um)        291.1 um  15       291.075 um   19.405 um 147.96 kohm  149.91 kohm
XRST (2 um)         430.0 um  6        429.99 um    71.665 um 55.60 kohm   55.78 kohm
XRDI, XRDF (0.5 um) 291.0 um  4        291.0 um     72.75 um  147.91 kohm  148.33 kohm
XRF (0.5 um)        3890.0 um 52       3890.12 um   74.81 um  1975.53 kohm 1982.73 kohm
XRB (0.5 um)        1945.0 um 26       1945.06 um   74.81 um  987.84 kohm  991.37 kohm
=================== ========= ======== ============ ========= ============ ============

The values come from ngspice with the kit's rppd model at tt (res_typ, 27 C). Each drawn value is the
chain of segments between the resistor's two nets in ``build/extracted/cockcrowref_core.spice`` and
``build/extracted/cockcrowref_amp.spice``, written by
``signoff extract signoff/cockcrowref_core.toml cockcrowref_core`` (and the same for the amplifier),
against one device of the schematic's size. The deck was a scratch file under ``build/`` and is not
kept. The matched resistors are 0.30 to 0.33 % above the schematic, RDEG is equal, and XRT, with 30
contact heads, is 1.32 % above, which lowers the tail current by about as much. The ratios hold:
R3/R1 is 23/40 in the drawing and within 0.003 % of it in the schematic, and the drawn R1/R0 is
0.026 % above the schematic's. R0 gains 0.49 kohm, about half a trim unit, which the 27 C trim takes
up. The trim units, XRL1 and XRL2 are drawn as single devices of the schematic's size. The buffer's
rows come from ``build/extracted/cockcrowref_buffer.spice`` of the build of commit 8fb957d in the same
way (a scratch deck under ``build/``, not kept). XRST2 is drawn exactly as XRST, so the two tail
resistors stay equal, 0.31 % above the schematic. XRDI and XRDF are drawn alike as well, 0.28 % above
it. XRF and XRB are both 0.36 % above the schematic, which lengthens the fall of SS after enable and
the time constant of the tail's gate filter by as much.

Buffer
------

.. figure:: layout_buffer.png

   ``cockcrowref_buffer`` as drawn by ``make layout``, pictured by ``make layout-figures`` (``klayout -zz -r layout/figure.py``).

The buffer is 116.9 x 135.3 um in three rows: the resistors at the top, the PMOS in the middle and
the NMOS at the bottom. Its resistors set its size. XRST, XRST2, XRB, XRDI, XRDF and XRF hold about
4,930 um2 of rppd, and their row alone is 111.6 x 77.1 um, 54 % of the block. It is 0.7 um wider
than the PMOS row, and the five spines at the right edge take the last 5.3 um of the width. A
smaller buffer needs smaller resistors (rhigh for XRF and XRB, for example), which is a change to
the schematic.

- Resistors. XRST and XRST2 are six segments of 2 x 71.665 um each, interleaved in the mirror
  symmetric order ``ABABABBABABA`` between two dummies, so the two tail halves share one centroid.
  XRDI and XRDF follow, four segments of 0.5 x 72.75 um each in the order ``ABBAABBA`` between two
  dummies, so the two halves of the degeneration share one centroid as well. XRB (26 segments of
  0.5 x 74.81 um) and XRF (52 of the same size) close the row, each between two dummies of its own.
  The bodies stand 0.3 um apart (pitches of 2.3 and 0.8 um), which the kit's KLayout deck and Magic
  both accept. At the 0.5 um of the other blocks the row would be 20.4 um wider. Every chain has an
  even number of segments, so it enters and leaves on one side. XRDI and XRDF leave at the top,
  where only TAIL, SI and SF run, and the other chains at the bottom, next to the transistors that
  they feed. The dummies are on VDD, and two of them stand between XRB and XRF, so the gate filter
  is shielded from ENB's edge on XRF.
- PMOS. Every PMOS sits in an n-well inside an n-tie ring on its bulk, and the wells stand 2 um
  apart. XMI and XMF are each drawn as two halves of 40/1 um in two fingers of 20 um, placed as
  ``XMI XMF XMF XMI``, so the two devices share one centroid. Each half's well is tied by its ring
  to its device's source (SI or SF), because a well on TAIL would move with it and couple through
  XMI's gate into VC. The tail halves stand on either side of the pair, XMT on the left and XMT2 on
  the right, each in a well on its source (ST and ST2), with the source strip joined to the ring on
  Metal1. Both drain into TAIL. The switches XMSI and XMSF follow as one device of two 20/0.45 um
  fingers, with TAIL on the middle strip and SI and SF on the outer ones, in one well on TAIL. Then
  come the reset XMSR in a well on VDD, XCB (10 x 10 um) and XCF (19 x 19 um), both with their
  plates led up. The gates go to the channel above, except the reset's (EN), which goes to the
  channel below. The tails' rings, which carry their sources, go up with the gates. Every other ring
  and strip goes down, except XMSR's, which go up to SS and VDD.
- NMOS. The load is drawn as halves of 4/8 um in the order XMN1 XMN2 XMN2 XMN1, so the two
  devices share one centroid, followed by XMRT and XMRD, in one p-tie ring. The four load gates are
  joined by one Metal1 line below the row, which meets the drain strip of the first XMN1 half, so D
  needs no track of its own below the row. The reset gates (ENB) go down, and all strips go up.

The channel above the resistors carries TAIL, SI and SF. The one between the resistors and the PMOS
carries VDD, ST, ST2, BIASG, BG, ENB, SS, IN, FB and VSS, and the one between the PMOS and the NMOS
carries TAIL, SI, D, SF, OUT, EN and VSS. ENB runs alone below the block. TAIL, SI, SF, ENB and VSS
have tracks in two channels each, and a Metal2 spine at the right edge joins each of them.

Enable
------

.. figure:: layout_enable.png

   ``cockcrowref_enable`` as drawn by ``make layout``, pictured by ``make layout-figures`` (``klayout -zz -r layout/figure.py``).

The enable is 28.6 x 17.3 um in one row. XMU, the pull-up of MIRG, sits at the left edge in an
n-well of its own, beside the pins. XMAW and XMAO follow in a p-tie ring with XMV and XMN, so the
limiter and the pull-down of AO stand together next to AO's pin. XMAW's gate is joined to its drain
(AO) on Metal1. XMV, the pull-down of VREF, comes next, and the inverter closes the row, XMN in the
ring and XMP in a second n-well. The two n-wells are on VDD. Gates go to the channel above, and
strips and rings to the channel below. ENB is the only net with tracks in both channels, joined by
one spine.

Results
-------

Each block has its own configuration of kind analog (``signoff/cockcrowref_{trim,amp,core,buffer,enable}.toml``)
with the three corners of the specification, its GDS, capacitance extraction and one row on the
block alone, simulated on the extracted netlist. The figures below are from ``make layout`` and then
``signoff run`` on each configuration, in the CI run of commit 9a7d29e for the trim, the amplifier
and the core, and in the runs of commit 479f716 for the buffer, the enable and the macro, with every
check passed (extracted layout, no mismatch) and the core's planted fault caught by LVS. The guard
ring left the amplifier's offset unchanged to the last digit. The macro's own configuration,
``signoff/cockcrowref_macro.toml``, is in the last row. The enable's ENB now also drives the buffer's
soft-start resistor, whose capacitance slows its fall from about 1.5 to about 3.7 ns.

============ ============= ========== ============ =======================================================
Block        Size (um)     Area (um2) LVS          Row, tt, slow_cold and fast_hot
============ ============= ========== ============ =======================================================
trim         131.1 x 61.1  8014       69 devices,  LSB step 3.109, 3.111 and 3.097 % of the mid-code
                                      8 ports      resistance, at least 2.9 %
amplifier    87.9 x 74.7   6561       13 devices,  offset from the width ratio 23.15, 19.74 and 27.37 mV,
                                      6 ports      at least 3 mV
core         190.4 x 227.2 43269      55 devices,  VC where TA equals TB 475.6, 498.2 and 447.4 mV,
                                      9 ports      within 420 to 520 mV
buffer       116.9 x 135.3 15811      19 devices,  follower error VREF - VC 0.519, 0.536 and 0.443 mV,
                                      8 ports      within 0 to 0.82 mV
enable       28.6 x 17.3   495        6 devices,   ENB down to 10 % of VDD 3.655, 4.436 and 3.287 ns
                                      7 ports      after EN's edge, at most 10 ns
macro        367.2 x 300.6 110371     every block  start-up after enable 2.051, 2.732 and 1.873 us; after
                                      and 10 ports the ramp 1.909, 1.148 and 2.564 us (at most 3); PSRR
                                                   at 1 kHz 66.5, 55.6 and 59.5 dB (at least 40)
============ ============= ========== ============ =======================================================

Areas are signoff's CELL.area_um2. The kit's KLayout deck finds no violation in any block (signoff's
drc check, in which density and antenna rules are not run). In LVS the dummies drop out, because
every terminal of each is on one net. The macro's area is its prBoundary outline. Its LVS matches the
whole macro, extracted flat, against ``ip/cockcrowref.spice`` with the five blocks' schematics, its lef
check finds the committed abstract true of the GDS, and its rebuilt check finds it equal to the one
that the script writes.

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
- ``benches/block_buffer.sp`` places the buffer in the reference. The core, the amplifier, the
  trim at mid-code and the enable, all from their schematics, give it VC through R3 and its copy and
  MIRG from the master, and ``bench_load`` (5 pF of MIM and two mirror gates) loads VREF. From the
  operating point the row reads the follower error VREF - VC, 0.52 mV at tt with VC at 599.8 mV.
  No figure is printed if VC is below 300 mV, because a reference that is off leaves no error at
  all. The limit is derived in ``signoff/cockcrowref_buffer.toml``. The trim removes the error at
  27 C, so only its change over temperature reaches the coefficient.
- ``benches/block_enable.sp`` raises EN through 1 kohm with a 1 ns edge. ENB drives the gates of
  the amplifier, core and buffer, all from their schematics, and the enable's MIRG, AO and VREF
  outputs carry the same blocks and ``bench_load``. ENB also carries 75 fF of estimated wiring, the
  47 fF that extraction finds on ENB inside the amplifier, core and buffer and about 25 fF of route
  between the blocks. The row is the time from EN's source crossing
  half of VDD to ENB falling below 10 % of VDD. Its 10 ns limit is the start-up budget's share for the
  enable edge and the tail gate.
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

The counts and times below are from ``make magic-drc`` on the build of commit 8fb957d, run outside
CI with one Magic process at a time (32 kit cells checked bare in 7.6 s). Magic gives these bare
counts:

========================= ==================================================
Kit cell                  Bare error boxes
========================= ==================================================
npn13G2                   4 LU.d and LU.d1
cmim                      4 MIM.e on each of the six sizes, the buffer's
                          XCB (10 x 10 um) and XCF (19 x 19 um) among them
nmosHV                    2 LU.b (one finger), 5 (40/1 um, 4 fingers),
                          3 (64/0.45 um, 2 fingers)
pmosHV                    2 LU.a (one finger), 3 (the halves of the buffer's
                          pair, 40/1 um, and its switches, 40/0.45 um, each
                          in 2 fingers), 53 (the amplifier's 52-finger pair)
rppd, each of eight sizes none
========================= ==================================================

========= =========== ============================================================= ========
Top cell  Error boxes Where                                                         Time (s)
========= =========== ============================================================= ========
trim      0                                                                         7.3
amplifier 8           MIM.e, four around each cmim (XCO and XCM)                    17.0
core      264         LU.d and LU.d1, four on the ring of each of the 64 npn13G2    10.2
                      (36 units and 28 dummies), and MIM.e, four around each cmim
                      (XC2A and XCV)
buffer    8           MIM.e, four around each cmim (XCB and XCF)                    8.0
enable    0                                                                         2.2
macro     280         the core's 264, the amplifier's 8 and the buffer's 8, in 474  52.8
                      kit cell instances
========= =========== ============================================================= ========

Every instance stays within its bare counts, so the five blocks and the macro pass. The MOS cells'
LU.a and LU.b errors (no tie within 20 um of the diffusion) are cleared in the blocks by their tie
rings. In the macro no error lies outside a kit cell, so the assembly, the channel, the rings and the
substrate tie add none, and the blocks' kit cells show nothing beyond their counts when placed
together. The macro's prBoundary is left out of the outline that the script compares with Magic's,
because Magic's box does not include it.

Two scratch tops made with gdstk from the blocks of commit 344ab84, in a temporary folder and not
kept, checked the hierarchy before the macro existed. The one with the core and the amplifier side by
side passed with 272 boxes in 32.5 s. A copy with a 0.1 um Metal1 square in open space and a 0.1 um
Metal2 square inside an npn13G2 failed, with two M1.a and one M1.d box outside every kit cell and two
M2.a and one M2.d box in the npn13G2, which has neither rule bare.

Run flat, the bare npn13G2 shows no CntB.h1. The two thin CntB.h1 boxes that the script of commit
23ccbc7 reports on its contact bars without the flat copy (the cell keeps part of its shapes in a
subcell) are gone, so the Metal1 that ``layout/draw.py`` widens over the bars in the array is not
needed for this check. The layout was left as drawn.

Planted fault
~~~~~~~~~~~~~

``tests/faults/q1_unit_on_q2.patch`` makes the script take the first place of the centre square from
Q2's list, so one of Q1's places is wired as a Q2 unit. The core's configuration lists it with
``build = "make blocks"``, which redraws the five blocks without the macro, and LVS refuses the layout
(Q1 with 3 units and Q2 with 33).

Figures
~~~~~~~

The pictures in this document are generated from the GDS by ``klayout -zz -r layout/figure.py``
after ``make layout``. Each carries a line that names the script and the GDS it came from. The
macro's and the buffer's pictures are from the build of commit 8fb957d, with the buffer's common
tail. The amplifier's and the enable's are from the build with the amplifier's
guard ring. The trim and core pictures are older, because their GDS have come out of every later
build shape for shape as before.
