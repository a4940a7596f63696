cockcrowref datasheet
=====================

cockcrowref is a 600 mV voltage reference hard macro on IHP SG13G2 for an impulse-radio UWB
transceiver. It is enabled for every burst and settles to within 1 mV of its final value in under
3 us, from 1.62 to 1.98 V and -20 to 85 C, into the 5 pF of the LNA's and oscillator's bias-mirror
gates. A 6-bit trim code, set once at test, brings the output to 600 mV within 1.8 mV at 27 C.
In power-down it draws under 1 nA and holds VREF at VSS.

The core is a current-mode bandgap with a 1:8 npn13G2 pair. It needs no start-up circuit, because
the error amplifier's input pair is built 26:14 in width, so the zero-current state is not an
equilibrium. The whole macro is drawn, 367.2 x 300.6 um with every pin on its lower edge, and comes
with a LEF abstract and an xschem symbol.

Pins
----

============ ========= ==========================================================================
Pin          Direction Function
============ ========= ==========================================================================
VDD          supply    1.62 to 1.98 V
VSS          ground
EN           input     full-swing CMOS levels, high at VDD; high enables; low is power-down with
                       VREF pulled to VSS
TRIM5..TRIM0 input     static trim code, full-swing CMOS levels; 1 shorts that segment, code 32
                       (100000) is mid-code
VREF         output    600 mV after trim; drive only capacitive and gate loads
============ ========= ==========================================================================

EN drives the gates of PMOS devices whose sources are on VDD (the mirror's hold-off in the enable
block and the soft start's reset in the buffer), so a high level below VDD leaves them part way on.

The xschem symbol ``ip/cockcrowref.sym`` has VDD at the top, VSS at the bottom, EN and TRIM0 to
TRIM5 on the left and VREF on the right. An instance is netlisted as a call of the subcircuit in
``ip/cockcrowref.spice``, with its pins in the order of that subcircuit's ``.subckt`` line, and the
netlist carries no ``.subckt cockcrowref`` of its own. ``tests/test_symbol.py`` checks the order with
xschem on every test run.

Operating conditions
--------------------

======================================= ==========================================================
Condition                               Value
======================================= ==========================================================
Supply                                  1.62 to 1.98 V, simulated through 10 ohm
Junction temperature                    -20 to 85 C
Load on VREF                            5 pF, with up to two NMOS mirror gates; no DC load.
                                        The benches use the kit's MIM capacitor of 57 x 57 um,
                                        two 20/2 um mirror gates and 50 fF of wiring. That
                                        load follows the corner's capacitor setting and
                                        exceeds 5 pF at slow_cold.
EN and TRIM drive                       simulated through 1 kohm with 1 ns edges
Supply ramp                             simulated over 10 us to full supply, with EN following it
======================================= ==========================================================

Characteristics
---------------

Every row of the specification and of the project's own goals, with its minimum, typical and
maximum over the three corners (tt
at 1.8 V and 27 C, slow_cold at 1.62 V and -20 C, fast_hot at 1.98 V and 85 C) and the 20
mismatch samples at each where the row asks for them. "Extracted" figures are from the five drawn
blocks, each extracted by Magic (capacitance only). The wiring between the blocks is judged apart, on
the whole macro extracted flat (start-up and PSRR, below). "Model" figures are from the Python model, whose parameters come from block
simulations of the same netlists. The power-down current is read at 85 C at each corner's process
and supply.

.. characteristics: written by tools/characteristics.py from the last sign-off run

Figures from ``signoff run signoff/cockcrowref.toml`` on 2026-12-21, commit 479f716, verdict OPEN.

================================================================================================== ============================= ========= =========== ========= ======= ========= ==================
Parameter                                                                                          Limit                         Min       Typ         Max       Unit    Source    Status
================================================================================================== ============================= ========= =========== ========= ======= ========= ==================
Start-up after enable, to within 1 mV of the final value                                           at most 3                     1.791     2.075 *     2.775     us      extracted met
Start-up after enable, stretch goal                                                                at most 1.5                   1.791     2.075 *     2.775     us      extracted missed (stretch)
Start-up after a 10 us supply ramp reaches 1.62 V, to within 1 mV of the final value               at most 3                     1.118     1.892 *     2.553     us      extracted met
Start-up after the supply ramp, stretch goal                                                       at most 1.5                   1.118     1.892 *     2.553     us      extracted missed (stretch)
Output at mid-code after enable, typical corner without mismatch                                   at least 560, at most 640     600.4     600.4       600.4     mV      extracted met
Output at mid-code after enable, every corner with mismatch                                        at least 560, at most 640     587.1     601.9 *     610.2     mV      extracted met
Output after trim, 27 C, 1.8 V                                                                     at least 598.2, at most 601.8 599.3     599.8 *     600.6     mV      extracted met
Coefficient after trim, box method over -20 to 85 C                                                at most 80                    6.178     13.56 *     38.42     ppm/C   extracted met
Coefficient after trim, stretch goal                                                               at most 40                    6.178     13.56 *     38.42     ppm/C   extracted met (stretch)
Output at mid-code before trim, 27 C, 1.8 V (spread reported)                                      no limit                      589.6     601.9 *     611.1     mV      extracted measured (stretch)
PSRR at 1 kHz                                                                                      at least 40                   47.03     63.17 *     70.66     dB      extracted met
Enabled supply current, typical                                                                    at most 20                    18.59     18.59       18.59     uA      extracted met
Power-down current at 85 C                                                                         at most 100                   0.3274    0.4015 *    0.5445    nA      extracted met
Output noise density at 10 kHz from .noise, typical                                                at most 1.5                   0.5154    0.5154      0.5154    uV/rtHz extracted met
Phase margin of the core loop                                                                      at least 45                   52.98     59.86       63.65     deg     extracted met
Phase margin of the output buffer with its 5 pF load                                               at least 45                   74.82     74.84       77.43     deg     extracted met
Model start-up time against the transistors, typical                                               at most 15                    0.2391    0.2391      0.2391    %       model     met
Peak of VREF above its final value after enable                                                    at most 30                    0         0 *         39.49     mV      extracted missed (stretch)
Start-up after enable at the lowest and highest trim codes in production                           at most 2.55                  1.768     2.031 *     2.692     us      extracted missed (stretch)
Peak of VREF above its final value after enable at the lowest and highest trim codes in production at most 30                    0         0.05479 *   43.85     mV      extracted missed (stretch)
Peak of VREF above its final value on the supply ramp                                              at most 30                    16.24     20.55 *     26.77     mV      extracted met
Start-up after enable with 15 % margin on the specification's 3 us                                 at most 2.55                  1.791     2.075 *     2.775     us      extracted missed
Anti-windup limiter's current in the settled state at -20 C                                        at most 1                     3.433e-11 3.535e-06   0.1678    nA      extracted met
Anti-windup limiter's current in the settled state at 85 C                                         at most 1                     1.782e-06 1.782e-06   0.009697  nA      extracted met
VREF moved by the limiter's settled current at -20 C                                               at most 100                   0.01191   0.02474     24.4      uV      extracted met
VREF moved by the limiter's settled current at 85 C                                                at most 100                   0.0006819 0.02498     1.411     uV      extracted met
Start-up after enable from the model's stages, to within 1 mV of the final value                   at most 3                     1.88      2.043       2.247     us      model     met
Peak radio mirror current after enable over its settled value (reported)                           no limit                      1         1 *         3.187             extracted measured (stretch)
Peak of VREF above its final value after a 2 us supply dip to 1.2 V                                at most 30                    60.12     87.13 *     424.2     mV      extracted missed (stretch)
Recovery from the supply dip, from the supply being back to within 1 mV of the final value         at most 3                     1.169     1.174 *     2.075     us      extracted met
Output after the supply dip against the output before it                                           at most 1                     1.45e-06  8.504e-05 * 0.0002535 mV      extracted met
Least PSRR from 10 Hz to 30 MHz                                                                    at least 20                   -5.479    -4.646 *    -3.264    dB      extracted missed (stretch)
================================================================================================== ============================= ========= =========== ========= ======= ========= ==================

A starred typical value is the median of the 20 mismatch samples at tt, where the run has no tt point without mismatch.

.. end of characteristics

The stretch rows are goals of the specification that gate nothing. The 40 ppm/C stretch goal on the
coefficient after trim is met on the 20 samples per corner of this run only. The trim-yield run of
the model that the trim yield note records (``make yield``, seed 20261220) puts the 99th percentile
at 49 to 55 ppm/C and the worst of 1000 draws at 63 to 74 ppm/C over the three corners, so
production does not meet it. The overshoot, dip, mirror and limiter rows are the design's own,
printed because a bias-mirror load sees the peak. The overshoot on the supply ramp and the recovery
from a supply dip are met and gate like the specification's rows. The overshoot after enable is met
at tt and fast_hot and not at slow_cold, and the overshoot after a supply dip is not met (design
notes, soft start of the buffer and supply dip).

Whole macro
-----------

The rows above take each block from its own extracted layout. The wiring between the blocks is judged
on the whole macro extracted flat (capacitance only), at the three corners without mismatch, by the
macro's own configuration against the specification's limits (its run is the one that the README
names):

=========================================================== =========== ====== ========= ======== =====
Parameter                                                   Limit       tt     slow_cold fast_hot Unit
=========================================================== =========== ====== ========= ======== =====
Start-up after enable, to within 1 mV of the final value    at most 3   2.051  2.732     1.873    us
Start-up after the 10 us supply ramp reaches 1.62 V         at most 3   1.909  1.148     2.564    us
PSRR at 1 kHz                                               at least 40 66.46  55.56     59.49    dB
=========================================================== =========== ====== ========= ======== =====

Wake-up as the radio sees it
----------------------------

After enable the buffer follows the core through a soft start. For its first 1.5 to 2 us the buffer's
pair works through 150 kohm in each source, so VREF rises as a smooth low-pass of the core's output
and does not pass on the core's own overshoot, and then the buffer is at full speed. Power-down
re-arms the soft start; gaps of 1 and 10 us between bursts were simulated. VREF therefore
rises without a peak at tt and fast_hot and passes its final value by a few tens of millivolts at
slow_cold. The peak above the final value and the radio mirrors' current at that peak, over their
settled current, over the 20 mismatch samples at each corner (sign-off run that the README names,
extracted):

=========== ================================== ========================================
Corner      VREF above its final value (mV)    Mirror current at the peak / settled
=========== ================================== ========================================
tt          0 to 0.2                           1.00
slow_cold   30.6 to 39.5                       2.6 to 3.2
fast_hot    0 to 0.6                           1.00 to 1.01
=========== ================================== ========================================

These peaks are measured with the benches' load of the operating conditions, and a load of exactly
5 pF peaks higher. With the same load, at the ends of the trim codes in production (12 and 47), the
peak at slow_cold is 17 to 26 mV and 42 to 44 mV. On the supply ramp the peak is 16 to 27 mV. After
a dip of the supply to 1.2 V for 2 us VREF recovers within 2.1 us of the supply's return, and peaks
up to 424 mV above its final value at fast_hot. The supply rejection falls to about -5 dB near
1 MHz, at the core loop's crossover, and is 32 to 35 dB at 20.8 MHz (curve below).

Trim at test
------------

The trim moves the PTAT resistor R0 in 64 binary steps of about 1 kohm. The test floor trims each
part once, at 27 C and 1.8 V:

1. Apply code 32 and enable. Read VREF at least 5 us after EN rises. The trim bench reads it with
   no DC load, and the effect of a meter's current was not simulated.
2. Compute the code: ``python3 model/trim.py code V_MID_MV`` prints it. The procedure splits the
   reading's error from 600 mV between the CTAT and PTAT parts of the trim law
   VREF(code) = A + B g + (R3/R1) VT ln g, with g = R0(32)/R0(code), in proportion to their expected
   spreads (3 and 10 mV at one sigma), and picks the code whose predicted output lies nearest 600 mV.
3. Apply the code and read VREF again. ``python3 model/trim.py verify V_MV`` accepts a reading
   within 600 +- 1.8 mV and exits 1 otherwise.

At tt the codes reach from 32.6 mV below to 42.8 mV above mid-code (the model bench's operating points,
extracted). The design values of the law (A = 0.3837 V,
B = 0.2163 V, R3/R1 = 0.575, R0 = 163.67 kohm + (63 - code) x 989.8 ohm) are fitted to a code sweep of
the schematic at tt (design notes, trim). On 1000 mismatch draws of the model at each corner every
part trimmed inside both the output and the coefficient rows (the trim yield note, from ``make
yield``).

Curves
------

The plots are drawn by ``make datasheet`` (``tools/datasheet.py``) from the records of the sign-off
run that the characteristics table names, and are committed beside this note.

.. figure:: datasheet/vref_temperature.png

   VREF after trim against temperature, every mismatch sample at the three corners (extracted).

.. figure:: datasheet/startup.png

   VREF after enable from a settled power-down at mid-code, before trim: tt without mismatch and
   the 20 samples at slow_cold and fast_hot (extracted). The right panel shows the settling tails,
   and the peaks of the left panel are the overshoot of the table above.

.. figure:: datasheet/psrr.png

   Supply rejection from 10 Hz to 30 MHz, every mismatch sample at the three corners (extracted).

.. figure:: datasheet/noise.png

   Output noise density against frequency from .noise at tt (extracted).

.. figure:: datasheet/vref_code.png

   VREF against trim code at tt: the whole reference's operating points against the model
   (extracted, and the model).

Layout
------

.. figure:: layout_macro.png

   The macro, 367.2 x 300.6 um (``make layout-figures``).

The macro's outline is 367.205 x 300.57 um, 110,371 um2, with every pin on its lower edge. Its views are
the GDS written by ``make layout``, the LEF abstract ``ip/cockcrowref.lef``, the xschem symbol
``ip/cockcrowref.sym`` and the netlist ``ip/cockcrowref.spice``. The LEF obstructs Metal1 to
TopMetal1 over the whole macro but the 1 um strip along its lower edge that only the pin tabs cross,
so TopMetal2 is free to route over it.

============ ======= =============================================
Pin          Layer   Centre on the lower edge, from the left (um)
============ ======= =============================================
VSS          Metal4  12.3, 3 um wide
VDD          Metal5  18.3, 3 um wide
VREF         Metal2  215.22
EN           Metal2  216.11
TRIM5..TRIM0 Metal2  217.00 to 221.45, 0.89 um apart
============ ======= =============================================

The core stands on the left. The enable, the amplifier, the buffer and the trim form a column on
the right, and every net between blocks runs in one channel between the two. VSS and VDD run in
rings around the blocks and in trunks in the channel, and one p-tie ring on VSS is the only
substrate tie. The layout notes describe the floorplan.

================ ================== ============
Block            Size (um)          Area (um2)
================ ================== ============
Core             190.4 x 227.2      43269
Amplifier        87.9 x 74.7        6561
Trim             131.1 x 61.1       8014
Buffer           116.9 x 135.3      15811
Enable           28.6 x 17.3        495
================ ================== ============

The npn array is common-centroid with Q1's four units at its centre inside a p-tie guard ring, the
amplifier's pair has a guard ring of its own, and every matched resistor of the core is drawn from
one 1 x 79.6 um unit.

Model
-----

The Python model (the model note) predicts the start-up time from four stages, the output against
temperature and code, and the noise, from block simulations at each corner. Against the whole
reference's transistors it reads the start-up within 15 % at tt, and the output at mid-code within
0.2 mV at the three corners (the model note, agreement). The model's own start-up figure is held to
3 us at every corner by a row of the sign-off configuration.
