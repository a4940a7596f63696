cockcrowref model
=================

The Python model in ``model/`` gives VREF against temperature and trim code, the output noise
density, and the start-up after enable, each from equations whose parameters come from block
simulations at the corner in hand. It also holds the production trim procedure (``model/trim.py``),
which the trim bench uses as well. The model bench (``benches/model.py``, bench ``model`` of the
sign-off configuration) runs the block simulations through the netlists that signoff hands it, so
all five blocks are the extracted layouts. In
the same command it runs the whole reference's start-up and operating points and prints the
model's figures next to the transistors'.

Block simulations
-----------------

``model/blocks.py`` writes the decks, which run in this order:

======================= =================================================================================
Deck                    Gives
======================= =================================================================================
devices                 VBE of the Q1 array (4 units) at 0.5 and 1 uA and of the Q2 array (32 units) at
                        0.5 uA, one matched rppd unit, and the trim block at codes 0 and 63, at each of
                        -20, -5, 10, 27, 45, 65 and 85 C
core                    AO swept from 1.2 to 0.3 V through 1 kohm, with the amplifier's pair on the taps
                        and the trim at mid-code, at each temperature: VC, MIRG, TA and TB against AO
taps                    the amplifier with the core's dividers on its inputs and the core's driver on its
                        output, swept in its input about node A's level, at each temperature
amp                     at the corner's temperature: gain, the output's upper limit, the current into AO
                        held at VSS with the taps at zero (the state at enable), AO's capacitance with
                        the driver's gate at 1/6, 1/2 and 5/6 of its travel, the tail switch's gate
                        level at half current, and the input noise at 10 kHz referred to node B
buffer                  the buffer at the working point with its 5 pF load: tail current, offset, input
                        noise, the time constant of the low-pass on its second tail half's gate; the
                        load's capacitance; one degenerated copy as drawn in the core (its gm and
                        current noise)
gm                      the amplifier's load and the buffer's pair and load, each diode-connected at half
                        its tail, for their gm
enable                  EN through 1 kohm to the amplifier's tail gate, the time to the tail switch's
                        half-current level; the limiter alone with the amplifier's slew current in it,
                        its turn-on voltage from AO to MIRG
loop                    the loop bench's two-injection deck: the core loop's crossover and phase margin
======================= =================================================================================

The working point at each temperature is where the core's tap difference TB - TA equals the input
that the amplifier needs to hold AO at that level, so the amplifier's offset at the working point
is read at every temperature. The resistor unit counts (R1A, R1B, R2A, R2B, R0 and R3) are read from
the core's schematic, which draws every matched resistor as whole 79.6 um units.

Output voltage
--------------

With Q1's current I1 unknown, the model solves ::

    VA = VBE1(T, I1),   TA = kA VA,   TB = TA + delta(T),   VB = TB / kB
    I  = (VA / R1 + I1) / (1 + eA)                    master current
    I2 = I (1 + eB) - VB / R2
    VB = VBE2(T, I2) + I2 R0(code)
    VREF = R3 I (1 + eC) + Vbuf

by bisection on I1. Here VBE(T, I) = VBE(T, I0) + n VT ln(I / I0), with n from Q1's two currents,
kA and kB are the tap ratios, R0(code) is R0's fixed part plus the trim block's resistance at code
63 and 2^b LSB for every segment b left in, and eA, eB, eC are the copies' current errors. The
resistors follow the rppd unit's drift. The errors that mismatch brings are the arrays' area errors
(a VBE shift of n VT ln(1 + error), PTAT), each resistor's, each trim segment's, the copies', a
random amplifier offset taken as constant over temperature, and the buffer's offset. The model has
no supply term, so it reads every corner at that corner's process alone.

Noise
-----

The output noise density at 10 kHz is the power sum of these sources, each multiplied by the
model's own sensitivity of VREF at the working point:

- the amplifier with its dividers, referred to node B (its gain to VREF is that of an offset at the
  taps times kB);
- shot noise of each array, n VT sqrt(2 q / I), as a VBE shift;
- R0's thermal noise as a voltage in series with Q2's emitters, R1's and R2's as currents in their
  branches, R3's directly at VC;
- each copy's current noise, as a current error of its branch;
- the buffer's input noise.

Correlation between the dividers' noise at the taps and R1's and R2's branch current is left out,
and so is the master's and driver's noise, which moves every copy alike.

Start-up after enable
---------------------

The model counts four stages in series (``model/startup.py``):

=================== ====================================== =============================================
Stage               Time                                   From
=================== ====================================== =============================================
Tail on             t_tail                                 enable deck
Common-mode step    t_slew = C_AO V_AO / I_slew            amp deck (C_AO, I_slew), core and taps decks
and AO's slew                                              (V_AO at the working point)
VREF's rise         t_rise from C_L VREF = I_b/2 (2 t -    buffer deck (I_b both tail halves, tau the
                    tau (1 - exp(-t/tau)))                 second half's gate filter, C_L)
Loop settling       t_settle = ln(dV / (e sqrt(1 -         loop deck (crossover fu, margin PM); dV from
                    z^2))) / (z wn)                        the core deck at AO's upper limit, which
                                                           comes from the amp deck or the enable deck
=================== ====================================== =============================================

At enable the tail current steps into both drains while the NMOS load is still off, and the wide
side takes r/(1+r) of it into AO. That is the current that the amplifier gives into AO held at VSS,
so AO slews at it to its working level. The copies then turn on. The buffer's tail is two equal
halves at the working point: the first follows MIRG at once, and the second's gate follows it through
a low-pass of time constant tau, read from the buffer deck as the filter's phase at 100 kHz. VREF
therefore rises as C_L dV/dt = I_b/2 + I_b/2 (1 - exp(-t/tau)), and the rise stage ends where it
reaches its final value.

Meanwhile the copies drive VC past its final value while A and B charge, with AO at the top of its
range. That upper limit is the lower of the amplifier's own (the amp deck's output with its input far
below balance) and the level at which AO stands the limiter's turn-on voltage above MIRG. The enable
deck reads that turn-on voltage from the limiter alone, with its source at MIRG's working level and
the amplifier's slew current in it, and the core deck's sweep of AO gives MIRG and VC at each level.
The excess dV of VC over its working level there is the burst that the loop must take out, and the
loop is counted from the time VREF arrives, with that error, to within e = 1 mV. The loop is taken as
two poles with the measured crossover and margin: the second pole at wu tan(PM), so
wn = wu sqrt(tan PM) and z = sqrt(tan PM) / 2.

Agreement with the transistors
------------------------------

The model bench runs the whole reference from a settled power-down with EN through 1 kohm (the
startup bench's first enable), and operating points at nine codes at the corner's temperature and
at seven temperatures at mid-code and at the code that the model's trim picks. Figures from the
sign-off run that the README names (all five blocks extracted, no mismatch):

.. agreement: written by tools/characteristics.py from the last sign-off run

Figures from ``signoff run signoff/cockcrowref.toml`` on 2026-12-20, commit 9a7d29e, verdict OPEN.

======================================= ================= ================= ==================
Figure, model / transistors             tt                slow_cold         fast_hot
======================================= ================= ================= ==================
Start-up after enable (us)              1.8663 / 1.7517   2.1487 / 2.4447   1.8053 / 1.3675
AO first at its working level (us)      0.14356 / 0.17295 0.20508 / 0.31747 0.10042 / 0.094847
VREF first at its final value (us)      0.77328 / 0.81278 1.0146 / 1.2675   0.6568 / 0.60124
VREF at mid-code (mV)                   600.21 / 600.34   603.11 / 603.25   596.54 / 596.67
Box coefficient at mid-code (ppm/C)     6.121 / 5.7587    31.014 / 32.059   25.149 / 25.297
Coefficient at the model's code (ppm/C) 6.121 / 5.7587    8.4792 / 8.3039   12.206 / 12.805
Start-up error (%)                      +6.5              -12.1             +32.0
Noise at 10 kHz, model (uV/rtHz)        0.522             0.509             0.539
Untrimmed spread, model, 3 sigma (mV)   15.8              16.0              15.7
======================================= ================= ================= ==================

.. end of agreement

The locked row holds the start-up error at tt to 15 %, and the project row model_startup holds the
model's own start-up to 3 us at every corner. The model reads the start-up 6.5 % long at tt, 12.1 %
short at slow_cold and 32.0 % long at fast_hot. Its stages are a simplification of what the
transistors do:

- At slow_cold AO reaches its working level 0.11 us later than the common-mode step predicts, and
  VREF first reaches its final value 0.25 us later than the rise stage gives, because the buffer's
  tail carries less than its final current while MIRG is still falling.
- The transistors' burst ends before VREF arrives and then decays while VREF settles, where the model
  counts the loop's whole settling from VREF's arrival. At fast_hot the core deck's VC at AO's upper
  limit (555 mV above its working level) is larger than the transistors' peak of VC, about 300 mV,
  because AO does not stay at its limit long enough for VC to get there.

Mismatch and the trim yield
---------------------------

``model/mismatch.py`` gives each error its sigma from the kit's mismatch data:

- each npn array's area, the kit's per-unit sigma over the square root of its units;
- each resistor, the kit's rppd rule for one unit over the square root of the unit count, and each
  trim segment the same for its units;
- each copy, its threshold sigma times its degenerated gm over its current, with the degeneration
  resistor's own sigma through gm R (gm from the buffer deck's copy);
- the amplifier, the pair's threshold sigmas, the loads' times their gm over the pair's (from the gm
  deck, with the pair's gm from its slope factor in weak inversion), and the pair's lengths through
  n VT dL/L;
- the buffer, its pair's and its loads' threshold sigmas, the loads weighted in the same way.

Current-factor terms are left out, and so is the lengths' effect through the threshold in the short
pair, which the error budget by sensitivity finds the largest single term on the schematic. The
bench prints the model's untrimmed spread (3 sigma), about 16 mV at every corner, where the 20
samples of the transistors at each corner span 586.2 to 615.0 mV in all.

``make yield`` (``tools/trim_yield.py``) draws 1000 circuits at each corner with a fixed seed from
block simulations of the schematic netlists, applies the production trim and judges each against
the output and coefficient rows. Its record is the trim yield note.

Planted fault
-------------

The fault buffer_tail_resistor draws the degeneration of both halves of the buffer's tail ten times
too long, 550 kohm for 55 kohm, as if the second line had been copied from a mistyped first. The
buffer block's tail current falls to a small part of its value, the model's rise stage grows, and the
model's start-up after enable reads 3.71 / 4.86 / 3.32 us at tt / slow_cold / fast_hot, so the row
model_startup fails. The transistors agree: under the fault they read 3.32 / 4.33 / 2.23 us (the
model bench in the fault's run within the sign-off run that the README names, with the fault's
buffer drawn and extracted).
