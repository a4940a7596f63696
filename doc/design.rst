cockcrowref design notes
========================

cockcrowref is a Banba current-mode bandgap on IHP SG13G2 that gives a trimmed 600 mV into 5 pF.
A master PMOS mirror drives one unit current I into the diode nodes A and B and into the output
resistor R3. The error amplifier holds the taps TA and TB of the two CTAT dividers equal, so A and B
sit at the same voltage and each branch carries ::

    I = VBE1 / R1 + VP / R0,    VP = VT ln 8 + delta / k

where k = 0.62 is the tap ratio and delta the amplifier's built-in offset. The core output is
VC = R3 I, and a unity-gain PMOS buffer copies it to VREF. The amplifier output AO drives a
degenerated NMOS driver whose drain feeds the diode-connected master, so AO sits one VGS plus the
degeneration drop above ground at every supply. Every MOS is sg13_hv.

All figures below are from the schematic netlists in ``ip/``. Each names the command that made it.
No block is drawn yet.

Departures from the architecture
--------------------------------

Simulation moved the design away from cockcrowref architecture in these places, each for the reason
given in its section below:

- the buffer's feedback input is a port of its own (FB), and the core has an ENB port for two reset
  switches on A and B
- there is no capacitor across R1a, and C2A is a third of a flat divider
- C_AO and C_D are 0.2 pF each, not the 1 pF and more of the slew analysis
- the pair is 1.4 um long with its bulk at VDD, still in weak inversion (gm/ID 26) but with more
  channel area than the inversion-coefficient rule asks, and its load carries 10 kohm of degeneration
- R0 and R3 were set by temperature sweeps of the whole circuit (107.8 and 461.5 kohm)

Sizing method
-------------

We sized from gm/ID tables of the hv devices at the three corners, built by ``make gmid``
(``tools/gmid.py``, tables in ``build/gmid``). The npn13G2 VBE(T) was taken from the kit's model
in a scratch run of one unit: it falls 1.49 mV/K at 0.42 uA from -20 to 85 C, so the zero-slope
ratio R1/R0 is near 6 once delta is counted in VP. The operating point of every device at typical
comes from ``make oppoint`` (``tools/oppoint.py``, schematic, tt, 1.8 V, 27 C, code 32). It gives
VREF 599.2 mV and 16.26 uA.

Core, driver and master
~~~~~~~~~~~~~~~~~~~~~~~

=========================== ============================== ============ =========================
Device                      Size                           Bias (tt)    Reason
=========================== ============================== ============ =========================
Q1, 4 units                 npn13G2, Nx=1 each             0.56 uA      one draw per unit
Q2, 32 units                npn13G2, Nx=1 each             0.54 uA      ratio 8, one draw per unit
Master, 3 units             4/4 um each                    1.31 uA each VSG 0.956 V, gm/ID 6.1
Copies A, B, VC             4/4 um each, identical         1.31 uA each VSD 1.18 to 1.20 V
Driver XMD                  40/1 um, 4 fingers             3.93 uA      VGS 0.659 V, gm/ID 23
Degeneration RDEG           50 kohm                        0.19 V       loop gain G near 0.3
R1a, R2a / R1b, R2b         308 / 502 kohm                              tap at 0.62
R0 fixed part               107.8 kohm                                  plus 31 units at code 32
R3                          461.5 kohm                                  600 mV at code 32
C2A (B to TB)               0.45 pF MIM                                 partial divider lead
Reset switches A, B         1/0.45 um                      off          empty A and B when off
=========================== ============================== ============ =========================

The copies into A, B and VC are the same unit, so a supply step moves the three currents alike.

Amplifier
~~~~~~~~~

=========================== ============================== ============ =========================
Device                      Size                           Bias (tt)    Reason
=========================== ============================== ============ =========================
Tail XMT, gate ENB          1/6 um                         2.88 uA      triode, VSD 0.60 V
Pair XM1 (INP, to D)        360/1.4 um, 18 fingers         1.44 uA      VSG 0.816 V, gm/ID 26
Pair XM2 (INN, to OUT)      440/1.4 um, 22 fingers         1.44 uA      built-in offset
Load XMN1, XMN2             4/8 um                         1.44 uA      gm/ID 7.2, low gm
Load degeneration           10 kohm each                   14 mV
C_D, C_AO                   0.2 pF MIM each
D reset XMR                 1/0.45 um                      off          empties D when off
=========================== ============================== ============ =========================

The pair's bulk is tied to VDD. The body effect raises its VSG to 0.82 V, which puts the tail node
at 1.20 V and leaves AO (0.85 V) and D (0.83 V) room below it. With the bulk tied to the source,
the tail node fell to the point where the pair left saturation (see the failure notes).

Buffer, trim and enable
~~~~~~~~~~~~~~~~~~~~~~~

=========================== ============================== ============ =========================
Device                      Size                           Bias (tt)    Reason
=========================== ============================== ============ =========================
Buffer tail, gate MIRG      8/2 um                         5.50 uA      slews 5 pF at 1.1 V/us
Buffer pair                 80/1 um, 4 fingers             2.75 uA      bulk at source, VSG 0.62 V
Buffer load                 4/4 um                         2.75 uA
Trim unit                   rppd 1/2.44 um                              700.6 ohm, 0.54 % of R0
Trim switches               64/0.45 um, 8 fingers                       36 ohm on
Enable inverter             2/0.4 um P, 1/0.45 um N
Pull-downs AO, VREF         1/0.45 um, 2/0.45 um
MIRG pull-up                2/0.4 um
=========================== ============================== ============ =========================

The buffer's feedback input is its own port (FB), joined to VREF at the top level. It lets the loop
bench open the buffer's loop without changing a device, and it lets the radio sense VREF at the
far end of the route.

Current budget at typical: copies 3.94 uA, driver and master 3.93 uA, amplifier tail 2.88 uA,
buffer tail 5.50 uA, 16.26 uA in all against 20 uA.

Start-up by asymmetry
---------------------

At zero current both taps sit at k I R, so a symmetric pair would see nothing. XM2 is 22 fingers
against 18, and in weak inversion this gives ::

    delta = n VT ln(22/18) = 1.48 x 25.9 mV x 0.201 = 7.7 mV

at typical (n from the pair's gm/ID of 26 in ``make oppoint``), polarised to raise AO at zero
differential input.

The start-up follows the analysis of the asymmetric LC VCO in the dissertation Low-Power Blocks
for UWB Transceivers (chapter 2, section 2.4). There, the sum and difference of the two node
equations show the common-mode step of the tail current, scaled by the imbalance, driving the
differential mode. Here the two drains obey, before the NMOS load conducts, ::

    C_AO dV_AO/dt = r/(1+r) I_T,    C_D dV_D/dt = 1/(1+r) I_T,    r = 22/18

so AO leads D whenever r C_D > C_AO. Once the load conducts, the mirror takes i1 from AO and only
(r-1)/(r+1) I_T = 0.1 I_T is left to charge it, 0.29 uA at typical. The differential mode is the
loop itself: while both diodes are off the loop has net positive gain, because node A carries one
eighth of the array's substrate capacitance and leads node B. This is the negative-damping region
of the van der Pol picture. When the diodes conduct, Z_B exceeds Z_A and the loop turns negative,
which limits the growth, and the dominant pole at AO damps it to the operating point.

The slew relation, with the pair in weak inversion, ::

    t_slew / tau = dV_AO (1 + C_D/C_AO) G / (2 n VT) = 0.85 x 2 x 0.27 / (2 x 1.48 x 25.9 mV) = 6.0

with G the loop gain beyond the amplifier and tau = 1/(2 pi 1.33 MHz) = 0.12 us, gives 0.72 us for
AO's travel. G = 0.27 is the loop bench's 45.4 dB at 1 kHz over the amplifier's 56.6 dB, which
follows from gm and the output conductances in ``make oppoint``.
The startup bench at typical settles in 1.98 us in all, 2.45 us at slow_cold and 1.67 us at fast_hot
(``make corners``, no mismatch).

We first sized C_AO at 1 pF and C_D at 1.2 pF, as the slew analysis of cockcrowref architecture
(section Start-up by asymmetry) suggests. Most of AO's
capacitance turned out to be the drains of the pair and the driver's gate, so the MIM capacitors
mostly slowed the slew. In scratch sweeps on the first cut (decks not kept), start-up fell from
2.8 us to 1.35 us at typical and from 3.97 to 1.80 us at slow_cold when both were cut to 0.2 pF,
and the phase margin stayed above 52 degrees.

Enable tail gate
~~~~~~~~~~~~~~~~

ENB drives the tail gate and five small reset gates, about 45 fF with wiring. The tail conducts once
ENB falls by Vth, so ::

    t_setup = -R C ln(1 - Vth/VDD) = -5 kohm x 45 fF x ln(1 - 0.70/1.80) = 0.11 ns

with R the inverter's pull-down. The startup bench measures 0.33 ns at typical and 0.48 ns at
slow_cold from EN at half swing to ENB at VDD - 0.7 V (figure tail_on_ns). Both are far under
10 ns, so the enable path needs no further sizing.

What the asymmetry buys
~~~~~~~~~~~~~~~~~~~~~~~

``make experiment`` applies ``tests/cases/symmetric_pair.patch`` (20 fingers on both sides) to a copy
and runs the startup and powerup benches at tt with the 20 mismatch samples. Every sample still
started: in 1.79 to 1.80 us after enable and 2.09 to 2.12 us after the supply ramp, against 1.92 to
2.04 us for the product. VREF fell to 526 to 560 mV because delta no longer adds to VP.

At typical the width ratio is therefore not what starts the core. The common-mode step at enable
and the five-transistor amplifier's own systematic offset carry AO over the driver's threshold, and
node A's lead does the rest. What the ratio buys is margin against a random offset of the other
sign. The full run shows where that margin is too thin: at slow_cold, sample 10 of the power-up
bench rests near 0.1 uA for 5 us. On the slow ramp the A and B copies work in weak inversion, where
their mismatch is several percent of a current that the resistors turn into tens of millivolts, and
k times that difference reaches delta. For a margin we need delta > k eps V_A where V_A is the
diode node just before Q2 conducts (about 0.45 V). With the copies' 3 sigma eps of about 9 percent
this asks for about 25 mV. The row is open in the pending list.

Loop stability
--------------

The loop bench breaks the core loop at AO and the buffer loop at FB with the two-injection method
(a series voltage probe and a shunt current probe, both with no DC value, so the closed-loop
operating point stands). The return ratio is ::

    T = 1 / (A + D + 2 (A D - B C)) - 1

with A, B the probe voltage and current for the voltage injection and C, D those for the current
injection. We checked it in a scratch deck against a loop broken by a 1 GH inductor and a 1 F
capacitor at typical, where both gave 37.0 dB and the same phase to a few degrees.

Node B carries 32 units of substrate capacitance behind 146 kohm, a pole near 1.2 MHz. Because B
is the negative path and A the positive one, a lag at B alone puts a right-half-plane zero near
twice that frequency. We therefore let the positive path roll off first. The taps carry the pair's
gate capacitance, 0.73 pF at TA and 0.87 pF at TB (the model's cgg at typical), and the A side has
no capacitor at all, so TA lags above about 1 MHz. On the B side, C2A of 0.45 pF is under a third of
the 1.6 pF that would make the divider flat. It puts a zero near 1.15 MHz against the divider's pole
near 0.6 MHz and takes back part of that lag. In scratch sweeps on the first cut (decks not kept),
the margin was best with C2A near 0.45 to 0.6 pF: 36 degrees at 0.05 pF, where the B path lags,
and 41 to 48 degrees at 0.7 to 2 pF, where the crossover rises into the poles at B and MIRG. A
capacitor C1A across R1a as well lost 4 to 7 degrees against none. A capacitor
from TA to ground helped the margin a little more but stalled start-up (see the failure notes).

============== ============== ============== ============== ==============
Corner         Core margin    Core unity     Buffer margin  Buffer unity
============== ============== ============== ============== ==============
tt             53.0 deg       1.33 MHz       69.2 deg       1.44 MHz
slow_cold      52.6 deg       1.07 MHz       68.9 deg       1.39 MHz
fast_hot       53.9 deg       1.43 MHz       69.7 deg       1.48 MHz
============== ============== ============== ============== ==============

(``make corners``, loop bench, no mismatch.)

Supply rejection
----------------

The tail current follows VDD, so D moves with it. With the first load (4/4 um and 100 kohm
degeneration) D moved 0.5 V per volt of supply while AO stayed put, and the pair's and load's output
conductance turned that into 2.1 mV/V at the taps and 36 dB at VREF. A 10 kohm degeneration, a
4/8 um load and a 1.4 um pair cut the tap sensitivity to 0.67 mV/V and gave 45.3 dB at typical,
45.7 dB at slow_cold and 45.0 dB at fast_hot (psrr bench). The same sensitivity sets the power-up
time at fast_hot, 2.92 us, because VREF follows the last 1.8 us of the ramp above 1.62 V by about
2 mV. In a scratch sweep, splitting the tail into a small ENB device and a copy on MIRG reached
51 dB but slowed start-up to 2.3 to 2.9 us, so it was not taken.

Trim
----

The trim law was fitted to a code sweep at typical by ``make trimlaw`` (``tools/trimlaw.py``):
A = 0.3618 V and B = 0.2373 V, with R3/R1 = 0.5698, R0 = 107.84 kohm + (63 - code) x 700.6 ohm
and a largest residue of 0.18 mV from code 0 (561.8 mV) to code 63 (649.5 mV). These are the
design values in ``model/trim.py``. One code moves VREF by 1.1 to 1.9 mV.

The trim bench reads VREF at code 32 after enable, computes the code with the production procedure,
reads it again at that code at 27 C and 1.8 V, and sweeps -20 to 85 C at the corner's supply. It
repeats the mid-code reading in the second deck and fails if the two differ by more than 50 uV, so a
changed sample cannot pass unnoticed. Without mismatch it lands at 600.2 to 600.6 mV with 5.1 to
8.0 ppm/C (``make corners``).

Noise
-----

The noise bench first checks that rppd makes thermal noise. One 100 kohm rppd resistor, probed by a
current source with no DC value, gives an output noise equal to sqrt(4kTR), with R read back from
the same analysis as the ratio of output to input noise (figure rppd_4ktr_ratio = 1.00 at every
corner). VREF then shows 0.78 uV/rtHz at 10 kHz at typical (``make corners``).
