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
                        noise, and the time constant of SS against ENB; the load's capacitance; one
                        degenerated copy as drawn in the core (its gm and current noise); a second buffer
                        with EN low, so its switch stays open, and a third with EN high, each with its
                        output held at VC's level, for the transconductance through the degeneration and
                        at full speed; the switch alone, its gate swept, for its release level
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

The model counts five stages in series (``model/startup.py``):

=================== ============================================ =========================================
Stage               Time                                         From
=================== ============================================ =========================================
Tail on             t_tail                                       enable deck
AO's slew           t_slew = C_AO V_AO / I_slew                  amp deck (C_AO, I_slew), core and taps
                                                                 decks (V_AO at the working point)
Soft start          t_soft = max(0, t_r - t_tail - t_slew),      buffer deck (tau_ss, V_rel, G_ss, C_L)
                    t_r = tau_ss ln(VDD / V_rel)
Follow              t_f = C_L / G_full ln(dV_r / e)              buffer deck (G_full, C_L)
Loop settling       max(0, t_settle - t_soft - t_f), t_settle =  loop deck (crossover fu, margin PM); dV
                    ln(dV / (e sqrt(1 - z^2))) / (z wn)          from the core deck at AO's upper limit
=================== ============================================ =========================================

At enable the tail current steps into both drains while the NMOS load is still off, and the wide
side takes r/(1+r) of it into AO. That is the current that the amplifier gives into AO held at VSS,
so AO slews at it to its working level and the copies turn on.

From then on the buffer's pair works through 150 kohm (R_s) from its tail node to each source, so
VREF follows VC as a first-order low-pass, VREF = VC (1 - exp(-t / tau)) with tau = C_L / G_ss. The
mirror adds the two sides' currents, so G_ss = 1 / (R_s + 1/gm), with gm the pair's at the tail
current that it then carries. The buffer deck reads G_ss with the switch held
open and the output held at VC's level, and G_full in the same way with EN high. SS falls from VDD
through its RC once ENB falls, and we take the switch as released when SS reaches the level at
which the switch alone, its source at the pair's source level, conducts G_full / 2. The buffer's
transconductance is then half its full value. That gives the release time t_r above, with tau_ss
read from the phase of SS against ENB at 10 kHz. The soft start ends at the release with VREF short
of its final value by dV_r = VREF exp(-t_soft / tau), which the buffer then closes at full speed
within e = 1 mV.

Meanwhile the copies drive VC past its final value while A and B charge, with AO at the top of its
range. That upper limit is the lower of the amplifier's own (the amp deck's output with its input far
below balance) and the level at which AO stands the limiter's turn-on voltage above MIRG. The enable
deck reads that turn-on voltage from the limiter alone, with its source at MIRG's working level and
the amplifier's slew current in it, and the core deck's sweep of AO gives MIRG and VC at each level.
The excess dV of VC over its working level there is the burst that the loop must take out. The loop
is taken as two poles with the measured crossover and margin: the second pole at wu tan(PM), so
wn = wu sqrt(tan PM) and z = sqrt(tan PM) / 2. It starts on the burst as AO arrives and runs while
the soft start filters VC, so only what is left of it after VREF arrives counts. The rise leaves the
burst out, because the low-pass of about 1 us passes little of it.

Agreement with the transistors
------------------------------

The model bench runs the whole reference from a settled power-down with EN through 1 kohm (the
startup bench's first enable), and operating points at nine codes at the corner's temperature and
at seven temperatures at mid-code and at the code that the model's trim picks. Figures from the
sign-off run that the README names (all five blocks extracted, no mismatch):

.. agreement: written by tools/characteristics.py from the last sign-off run

Figures from ``signoff run signoff/cockcrowref.toml`` on 2026-12-21, commit 479f716, verdict OPEN.

======================================= ================= ================= =================
Figure, model / transistors             tt                slow_cold         fast_hot
======================================= ================= ================= =================
Start-up after enable (us)              2.0433 / 2.0482   2.2472 / 2.689    1.8797 / 1.8668
AO first at its working level (us)      0.14356 / 0.17255 0.20508 / 0.31268 0.10042 / 0.10072
VREF first at its final value (us)      2.0433 / 2.2026   2.2472 / 1.8727   1.8797 / 1.9507
VREF at mid-code (mV)                   600.22 / 600.35   603.12 / 603.26   596.55 / 596.68
Box coefficient at mid-code (ppm/C)     6.1209 / 5.7744   31.014 / 32.059   25.148 / 25.328
Coefficient at the model's code (ppm/C) 6.1209 / 5.7744   8.479 / 8.3197    12.206 / 12.853
Start-up error (%)                      -0.2              -16.4             +0.7
Noise at 10 kHz, model (uV/rtHz)        0.522             0.509             0.539
Untrimmed spread, model, 3 sigma (mV)   15.8              16.0              15.7
======================================= ================= ================= =================

.. end of agreement

The soft start's parameters, as the buffer deck read them in the same run (model bench, extracted
blocks, no mismatch):

=================================== ================= ================= ==================
Reading                             tt                slow_cold         fast_hot
=================================== ================= ================= ==================
SS time constant tau_ss (us)        1.619             1.882             1.378
Release level V_rel (V)             0.644             0.620             0.665
Release t_r (us)                    1.665             1.807             1.503
G_ss / G_full (uS)                  5.92 / 62.8       5.19 / 61.9       6.53 / 55.0
Burst dV (mV)                       373               142               555
=================================== ================= ================= ==================

The model meets the agreement row at tt (0.2 %). At slow_cold it is 16 % early: VC's own recovery
there, which undershoots by about 1.6 mV after the burst (design notes, soft start of the buffer),
outlasts the model's two-pole settling from the burst.

The locked row holds the start-up error at tt to 15 %, and the project row model_startup holds the
model's own start-up to 3 us at every corner. The release sets the start-up at every corner, and the
loop's settling ends well before it. Its stages are a simplification of what the transistors do:

- The switch turns on over a few hundred nanoseconds as SS passes the release level, so VREF
  already speeds up before t_r, and the model's single release point stands for that span.
- At slow_cold VC undershoots its final value by about 1.6 mV after the burst and creeps back, and
  the filtered tail half still lags MIRG, so the transistors settle 0.44 us after the model, whose
  loop stage is a two-pole loop without that creep.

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
samples of the transistors at each corner span 589.6 to 611.1 mV in all (sign-off run that the
README names).

``make yield`` (``tools/trim_yield.py``) draws 1000 circuits at each corner with a fixed seed from
block simulations of the schematic netlists, applies the production trim and judges each against
the output and coefficient rows. Its record is the trim yield note.

Planted fault
-------------

The fault buffer_tail_resistor draws the degeneration of both halves of the buffer's tail ten times
too long, 550 kohm for 55 kohm, as if the second line had been copied from a mistyped first. The
buffer block's tail current falls to a small part of its value and its full-speed transconductance
with it, so the model's follow stage grows and the model's start-up after enable passes the row
model_startup.
