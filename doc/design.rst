cockcrowref design notes
========================

cockcrowref is a Banba current-mode bandgap on IHP SG13G2 that gives a trimmed 600 mV into 5 pF.
A mirror drives one unit current I into the diode nodes A and B and into the output resistor R3.
The error amplifier holds the taps TA and TB of the two CTAT dividers equal, so A and B sit at the
same voltage and each branch carries ::

    I = VBE1 / R1 + VP / R0,    VP = VT ln 8 + delta / k

where k = 25/40 is the tap ratio and delta the amplifier's built-in offset. The core output is
VC = R3 I, and a unity-gain PMOS buffer copies it to VREF. The amplifier output AO drives a
degenerated NMOS driver whose drain feeds a small diode-connected master, so AO sits one VGS plus
the degeneration drop above ground at every supply. Every MOS is sg13_hv.

Figures below name the run that made them. "Schematic" means the netlists in ``ip/``, and
"extracted" means the drawn blocks from their layouts. Up to the sign-off run of commit c4dc18a,
which "full run" names below, those were the core, the amplifier and the trim, with the buffer and
the enable as schematics; since commit 9a7d29e ``signoff run signoff/cockcrowref.toml`` takes all five
blocks from their layouts (the layout notes). "Soft-start run" names that command's run of commit
479f716, the design with the buffer's soft start, with 20 mismatch samples at each corner on all
five blocks extracted.

Departures from the architecture
--------------------------------

Simulation moved the design away from cockcrowref architecture in these places, each for the reason
given in its section below:

- The A, B and VC copies are degenerated with 287 kohm of rppd each, every copy in its own well on
  its source, and the master is one small undegenerated device, not three matched units.
- The built-in offset is about 24 mV (26 fingers against 14), not 8 mV, and R0 grew to match.
- The input pair is 0.7 um long, and twelve balance fingers on INP carry no current but match
  INN's gate-to-well capacitance.
- The amplifier's tail is an ENB switch in series with 150 kohm, not a long triode device, and its
  load is a weak-inversion 32/8 um pair.
- A 74 fF Miller capacitor from OUT to INN compensates the core loop together with C2A, and C_AO is
  0.1 pF. There is no capacitor at D.
- Every matched resistor of the core is 1 um wide and a whole number of 79.6 um units, with
  R3/R1 = 23/40.
- The buffer's feedback input is a port of its own (FB), and the buffer, the core and the amplifier
  have ENB switches that hold every inner node in power-down.
- A 52 fF MIM from VDD to VC makes up part of the copies' shortfall while the supply ramps.
- An NMOS diode from AO to MIRG in the enable block limits AO's wind-up once the driver is in
  triode.
- The buffer's tail is two halves on MIRG, the second behind a low-pass referred to VDD, and a soft
  start timed from ENB degenerates its 80/1 um pair with 150 kohm in each source for the first
  microseconds after enable.

Sizing method
-------------

We sized from gm/ID tables of the hv devices at the three corners (``make gmid``, tables in
``build/gmid``), then moved sizes by simulation of the whole loop. The operating points below are
from ``make oppoint`` (``tools/oppoint.py``, schematic, tt, 1.8 V, 27 C, code 32), which gives
VREF 600.3 mV and 18.69 uA.

Core, driver and mirror
~~~~~~~~~~~~~~~~~~~~~~~

=========================== ============================== ============ =========================
Device                      Size                           Bias (tt)    Reason
=========================== ============================== ============ =========================
Q1, 4 units                 npn13G2, Nx=1 each             0.56 uA      one draw per unit
Q2, 32 units                npn13G2, Nx=1 each             0.54 uA      ratio 8, one draw per unit
Copies A, B, VC             12/4 um, bulk on source        1.28 uA      VSG 0.81 V, gm/ID 9.8
Copy degeneration           287 kohm each (14 units)       0.36 V       matching from the resistor
Master XMM                  2/2 um                         4.06 uA      VSG 1.18 V, fast MIRG
Driver XMD                  40/1 um, 4 fingers             4.06 uA      weak inversion
Degeneration RDEG           35 kohm                        0.14 V       driver saturated at slow_cold
R1A, R2A / R1B, R2B         15 / 25 units (309 / 515 k)                 tap at 25/40
R0 fixed part               8 units (164 kohm)                          plus 31 units at code 32
R3                          23 units (472 kohm)                         R3/R1 = 23/40
C2A (B to TB)               0.45 pF MIM                                 partial divider lead
CV (VC to VDD)              52 fF MIM, 5.85 x 5.85 um                   VC tracks the ramp
Reset switches A, B         1/0.45 um                      off          empty A and B when off
=========================== ============================== ============ =========================

Only the copies have to match each other. An error of the master moves all three copies alike and
the loop removes it, so the master is a small strong device whose gm keeps the MIRG pole above
5 MHz. Degeneration makes a copy's current error about sigma(Vth) / (I R + 1 / (gm/ID)), a quarter
of the undegenerated 4/4 um copies' 0.7 %, at the cost of 0.36 V of headroom: at slow_cold MIRG sits
at 0.37 V and the driver keeps 0.2 V across it.

Amplifier
~~~~~~~~~

=========================== ============================== ============ =========================
Device                      Size                           Bias (tt)    Reason
=========================== ============================== ============ =========================
Tail switch XMT, gate ENB   2/0.5 um                       on           under 10 kohm
Tail resistor XRT           150 kohm                       4.07 uA      current half as
                                                                        supply-dependent
Pair XM1 (INP, to D)        280/0.7 um, 14 fingers         2.04 uA      gm/ID 26, weak inversion
Pair XM2 (INN, to OUT)      520/0.7 um, 26 fingers         2.04 uA      built-in offset
Balance XM1C (INP)          240/0.7 um, 12 fingers         none         INP's well capacitance
Load XMN1, XMN2             32/8 um                        2.04 uA      gm/ID 13.6, D moves little
Load degeneration           10 kohm each                   20 mV
C_AO, Miller XCM            0.1 pF, 74 fF MIM                           core loop compensation
Resets XMR (D), XMRT (TAIL) 1/0.45 um                      off          hold D and TAIL
=========================== ============================== ============ =========================

The pair's bulk stays at VDD. Its body effect lifts the tail node to 1.18 V, which leaves D
(0.65 V) and AO (0.78 V) room below it at every corner. A bulk on the tail node removes the supply
ramp's coupling into the taps but costs that headroom and couples the tail's rise at enable into the
taps (failure note, pair bulk at source).

Buffer, trim and enable
~~~~~~~~~~~~~~~~~~~~~~~

=========================== ============================== ============ =========================
Device                      Size                           Bias (tt)    Reason
=========================== ============================== ============ =========================
Buffer tail halves XMT,      4/2 um with 55 kohm each       3.37 uA      together 6.7 uA for the
XMT2, gates MIRG and BG                                    each         ramp's recovery
Tail filter XRB, XCB        1 Mohm, 0.15 pF to VDD                      carries the tail through
                                                                        the core's collapse
Buffer pair XMI, XMF        80/1 um, 4 fingers, each in    3.37 uA      0.5 mV; own wells keep
                            a well on its own source                    the sources off VC
Soft-start degeneration     150 kohm from TAIL to each                  VREF a low-pass of VC
XRDI, XRDF                  source                                      after enable
Release switches XMSI, XMSF 20/0.45 um, gate SS            on           about 1 kohm released
Soft-start timer XRF, XCF   2 Mohm from ENB, 0.54 pF                    SS falls with ENB
XMSR (SS reset)             1/0.45 um, gate EN             off          re-arms in power-down
Buffer load                 8/8 um                         3.37 uA      64 um2 for matching
Buffer resets               1/0.45 um, TAIL and D          off
Limiter XMAW, AO to MIRG    4/2 um NMOS diode              0.17 nA at   off when settled
                                                           slow_cold
Trim unit                   rppd 1/3.58 um                              990 ohm, 0.5 % of R0
Trim switches               64/0.45 um, 2 fingers                       36 ohm on
Enable inverter             2/0.4 um P, 1/0.45 um N
Pull-downs AO, VREF         1/0.45 um, 2/0.45 um
MIRG pull-up                2/0.4 um
=========================== ============================== ============ =========================

Current budget at typical (schematic, ``make oppoint``): copies 3.83 uA, driver and master 4.06 uA,
amplifier tail 4.07 uA, buffer tail 6.74 uA, 18.69 uA in all against 20 uA (18.59 uA on the
extracted layout, soft-start run). The buffer's tail grew from 4.18 uA for the recovery at the end of the
supply ramp (supply ramp, below). At slow_cold its halves have only 0.12 V across them and run in
triode, with 5.6 uA in all. The soft start adds no current. Its timer's time constant is the buffer
deck's reading (model note), which includes the resistor's own capacitance.

Matching and the trimmed coefficient
------------------------------------

The one-point trim moves only the PTAT resistor, so it corrects a PTAT error exactly and turns any
other error into slope. A non-PTAT error of 1 mV before trim leaves about 5.6 to 6.7 ppm/C after it.
The error budget by sensitivity (``doc/error_budget.rst``, ``make budget``) shifts one matched
device at a time and scales by the kit's mismatch sigma. In the first cut the copies dominated: a
1 mV threshold shift of the B copy moved the untrimmed output by 5.3 mV, of the VC copy by 3.7 mV.
The present design attacks each group:

- Copies: degeneration and 48 um2 of gate, which cut their part of the trimmed coefficient about
  four times.
- Amplifier: a built-in offset of 24 mV raises VP from 66 to 92 mV, so the gain from an offset at the
  taps to VREF falls from 7.3 to 5.2, and the weak-inversion load's offset reaches the taps through
  a small gm.
- Dividers and R3: a ratio error of R1A to R1B is an offset proportional to VBE, which is CTAT and
  the worst kind for the trim, so the dividers are 1 um wide (four times the area of 0.5 um).
- Buffer: a 160/1 um pair and an 8/8 um load halved its offset. The pair is now 80/1 um, which
  halves its gate capacitance on VC (overshoot, below) and raises its offset sigma from 0.36 to
  0.5 mV.

The trim bench reads the coefficient at the corner's supply, while the trim itself is read at
1.8 V. At slow_cold and fast_hot the output's supply sensitivity therefore adds slope if it changes
with temperature. With the triode tail it went from +3.1 mV/V at -20 C to -0.5 mV/V at 85 C; with
the resistor tail the spread is about 2 mV/V (scratch sweeps of the schematic at slow_cold, decks not
kept).

Start-up by asymmetry
---------------------

At zero current both taps sit at k I R, so a symmetric pair would see nothing. XM2 is 26 fingers
against 14, and in weak inversion this gives ::

    delta = n VT ln(26/14) = 1.43 x 25.9 mV x 0.619 = 23 mV

at typical, polarised to raise AO at zero differential input (the amplifier's block bench reads
19.7 to 27.4 mV from slow_cold to fast_hot on the extracted layout). This is four times the first
cut's 7.7 mV. The margin matters most on a slow supply ramp, where there is no common-mode step at
the pair's drains: there the A and B copies run in weak inversion and the pair's gate-to-well
capacitance feeds the ramp into the taps (see below).

The start-up follows the analysis of the asymmetric LC VCO in the dissertation Low-Power Blocks
for UWB Transceivers (chapter 2, section 2.4). There, the sum and difference of the two node
equations show the common-mode step of the tail current, scaled by the imbalance, driving the
differential mode. Here the two drains obey, before the NMOS load conducts, ::

    C_AO dV_AO/dt = r/(1+r) I_T,    C_D dV_D/dt = 1/(1+r) I_T,    r = 26/14

so AO leads D whenever r C_D > C_AO, which the load's 1 pF of gate makes certain. Once the load
conducts, (r-1)/(r+1) I_T = 0.3 I_T is left to charge AO. While both diodes are off, node A carries
one eighth of the npn array's substrate capacitance and leads node B, so the loop has net positive
gain, the negative-damping region of the van der Pol picture. When the diodes conduct, Z_B exceeds
Z_A and the loop turns negative, which limits the growth.

At slow_cold on the extracted layout AO reaches the driver's threshold 0.3 us after enable. The
core then charges A and B at the copies' largest current, which their degeneration limits to about
1.4 times the final one at slow_cold and to 1.6 to 1.8 times at tt and fast_hot, while AO rests at
the top of its range. B carries 32 units of substrate capacitance and takes 0.86 us at slow_cold to
charge. VC, with only R3, CV and the buffer's gate on it, follows the copies' current at once, and
peaks 0.8 to 1.0 V (the burst). The buffer's soft start keeps that burst off VREF (below). The
start-up after enable reads 1.79 to 2.16 us at tt and fast_hot and 2.47 to 2.78 us at slow_cold over
60 samples (soft-start run).

Enable tail gate
~~~~~~~~~~~~~~~~

ENB drives the 2/0.5 um tail switch and six small reset gates. The switch conducts once ENB falls by
Vth, within 0.5 ns of EN at half swing (startup bench, tail_on_ns), far under the 10 ns budget.

Overshoot and the anti-windup limiter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Waveforms of AO, MIRG, A, B, TA, TB, VC and VREF after enable (extracted core, no mismatch) show
the sequence behind the overshoot. AO winds up about 0.3 V above its working level while A and B
charge, MIRG falls 0.1 to 0.3 V below its own, and the copies give 1.4 to 1.8 times their final
current until B has charged. The amplifier only turns when TB exceeds TA by its built-in offset,
which happens after B has passed its final value: TB lags B through the divider, the pair's gate
capacitance and the divider strings' own capacitance. B then overshoots by 50 to 95 mV and the loop
takes about 1 us more to bring the current back.

The limiter XMAW, an NMOS diode from AO to MIRG in the enable block, was taken against it. It
conducts once AO stands a threshold above MIRG, which is where the driver has entered triode and a
higher AO gives no more current, so it holds AO there instead of letting it wind up. In the settled
state AO is 0.56 V above MIRG at slow_cold and less elsewhere. The limiter bench reads its current at
-20 and 85 C at each corner, 0.17 nA at most (slow_cold, -20 C), and its share of VREF, 24 uV at
most, which is 0.4 ppm/C against the trimmed coefficient. A wider limiter leaked enough to cost PSRR
at 1 kHz (failure note). The limiter holds the overshoot on the supply ramp to 15 to 26 mV over 60
samples (full run), where it was 63 to 87 mV, and the row overshoot_supply is met and binding.

The buffer's tail was split in two halves in the same step, for a faster recovery at the end of the
supply ramp. The second half first sat behind a low-pass on its gate, which slowed VREF's first slew
but did not keep it under 30 mV (attempts note).

Start-up sequence
~~~~~~~~~~~~~~~~~

Waveforms of VC, AO, MIRG, B, the taps, SS and VREF after enable were read at the three corners from
scratch copies of the startup deck (extracted core, trim and enable, schematic amplifier and buffer,
no mismatch). The sequence is the same at every corner and its pace is not:

========================================= ========= ========= =========
Event, time after EN                      slow_cold tt        fast_hot
========================================= ========= ========= =========
AO reaches the driver, VC starts          0.35 us   0.22 us   0.15 us
B at its final value                      0.91 us   0.50 us   0.33 us
VC at its peak                            1.27 us   0.63 us   0.43 us
VC's excess at its peak                   112 mV    281 mV    216 mV
VC within 30 mV of its final value        1.97 us   1.24 us   0.93 us
VC within 1 mV                            2.47 us   1.70 us   2.12 us
MIRG's lowest against its final value     -84 mV    -242 mV   -363 mV
========================================= ========= ========= =========

While A and B charge, AO stands at the limiter's level (MIRG plus a threshold) and the copies carry
1.25 times their final current at slow_cold and up to 1.6 times at tt. VC, with only R3 and CV on it,
follows that current at once. At fast_hot VC comes back within 30 mV early, and the last millivolt
waits for the release of the soft start (below), whose move of the pair's sources reaches VC through
the input device's overlap capacitance. Once B has passed its final value the amplifier turns, but it sees
the overshoot late: TB lags B through the divider's 193 kohm and the pair's gate capacitance, and at
slow_cold TB still stood 23 mV below 0.625 B 1.2 us after enable. VC's excess then falls with B's
own time constant, the npn array's substrate capacitance and C2A on about 200 kohm (0.25 us at
slow_cold). The amplifier's tail current and C_AO do not set this recovery: a tail of 1.36 times the
current and half of C_AO moved VC's settling at slow_cold from 2.43 to 2.41 us (attempts note).

The design notes once said that B's 32 units of substrate capacitance set the burst. Grouping the
units into multi-emitter devices cut that capacitance from 0.69 to 0.04 pF in a scratch copy and moved
the overshoot only from 142 to 136 mV, so the burst is set by the copies' excess current while AO is
held at the limiter, and B's capacitance sets how long the recovery takes.

Soft start of the buffer
~~~~~~~~~~~~~~~~~~~~~~~~

VREF must reach its final value only after VC's excess has fallen under 30 mV, which takes 1.97 us at
slow_cold and 1.24 us at tt. A buffer that merely slews more slowly does not do it. With a slow
slew the pair's input device is off and its source and well rise with VREF, and the well's
capacitance to the gate (about 0.1 pF) lifts VC by C R3 dVREF/dt, 45 mV at tt for a slew of
0.8 V/us. VREF then overshoots by that lift even when VC's own excess is gone (attempts note).

The soft start keeps the buffer linear instead. The tail halves feed one node TAIL, and 150 kohm
from TAIL to each source degenerates the pair, so after enable VREF follows VC as a first-order
low-pass into 5 pF, and VC's burst reaches VREF faded. The drop of the tail current across those
resistors also starves the tail halves where the supply is lowest, so VREF rises most slowly at
slow_cold, where VC recovers slowest. Each device of the pair sits in a well on its own source,
so no well moves against the gate on VC. Two switches, XMSI and XMSF, short the resistors as their
gate SS falls. SS is ENB through 2 Mohm with 0.54 pF to VSS, reset to VDD through XMSR while EN is
low, so the switches start to conduct about 1 us after enable and carry the whole tail about
2 us after it. The soft start holds no state from the core: at enable it runs from ENB alone, and
through a supply dip or a ramp EN stays high, SS stays at VSS and the buffer stays at full speed.

The second tail half keeps a low-pass on its gate from MIRG (1 Mohm and 0.15 pF to VDD). After a
supply dip at fast_hot the core's current collapses for about 0.5 us before the asymmetry restarts
it. With both halves on MIRG the buffer then lost its whole tail and VREF stood near 0.8 V until
the core was back, and the recovery took 3.3 to 3.5 us against the 3 us row. The filtered half
carries VREF down with VC through the collapse (failure note, buffer without current after a dip).
Its capacitor is 0.15 pF, less than half of the wake-up step's 0.34 pF, because the slower filter
drifted the buffer's current during the last millivolt of the start-up after enable.

With the soft start VREF peaks 0 to 0.64 mV above its final value after enable at tt and fast_hot
and 30.6 to 39.5 mV at slow_cold, over 20 samples at each corner with the benches' load, which
exceeds 5 pF at slow_cold (a load of exactly 5 pF peaks higher), and the radio mirrors' peak current
falls to 1.0 times their settled current at tt and fast_hot and 2.6 to 3.2 times at slow_cold, where
it was 4.7 to 36 times (soft-start run). The start-up after enable takes 1.79 to 2.16 us at tt and
fast_hot. At slow_cold it takes 2.47 to 2.78 us, inside the specification's 3 us but past the
project's 2.55 us on 17 of 20 samples. There VC itself undershoots its final value by about 1.6 mV
after the burst and comes back within 1 mV only 2.5 to 2.7 us after enable, while the filtered tail
half still lags MIRG by a few millivolts (scratch copy of the startup deck on the same extracted
netlists, slow_cold samples 9 and 11). Both rows stay in the pending list. At the ends of the trim
codes in production, 12 and 47, the start-up at slow_cold reads 2.57 to 2.69 us and the overshoot
17 to 26 mV at code 12 and 42 to 44 mV at code 47 (startup_code bench, five samples each).

Supply ramp
~~~~~~~~~~~

With the pair's bulk at VDD, each gate sees the well through about 0.55 pF, and a ramp of the
supply feeds C dVDD/dt into the taps. In the first cut the INN side had 22 fingers against 18, so TB
took more of it than TA and was held above TA during the ramp; with 26 against 14 and no balance, the
core stayed off until 2 us after the ramp ended even at typical without mismatch. The balance
fingers remove that difference. The common part remains: it lifts both taps by about 30 mV, which
takes k times the displacement current from the copies' share, and VREF ran 16 to 22 mV below its
final value while the supply ramped (powerup bench, ramp_lag_mv). At 1.98 V the supply crosses
1.62 V 1.8 us before the ramp ends, so start-up after the ramp is that time plus the recovery.
Removing the coupling with a source-tied bulk failed (failure note).

CV from VDD to VC, with its top plate on VC, puts part of the missing current back: C dVDD/dt
is 10 to 15 nA on the 10 us ramp to 1.98 V. When the ramp ends, every displacement current stops at once,
VREF dips, and the loop takes about 1 us to recover, so the start-up after the ramp at 1.98 V is the
1.8 us from the 1.62 V crossing to the ramp's end plus that recovery. CV's size was chosen by a sweep
without mismatch on the extracted layout (scratch copies of the working tree, ``signoff sim``
of the powerup and startup benches at the three corners and of the powerup bench at the four
1.98 V crossings of ``benches/crossed.toml``), with the buffer and without the limiter of the design
before this step. Start-up in us:

======================== ====== ====== ====== ====== ====== ====== ====== ====== ======
CV (fF)                  0      25     38     55     75     97     123    152    218
======================== ====== ====== ====== ====== ====== ====== ====== ====== ======
Ramp, tt                 2.196  1.907  1.923  1.944  1.970  2.002  2.039  2.081  2.178
Ramp, fast_hot           2.927  2.939  2.932  2.894  2.670  2.696  2.725  2.757  2.832
Ramp, cold_high          2.774  2.885  2.905  2.932  2.966  3.006  3.052  3.104
Ramp, fast_slow_passives 3.277  2.977  2.997  3.022  3.055  3.094  3.138  3.188
Ramp, sf_hot_high        3.102  3.061  2.805  2.826  2.853  2.885  2.920  2.961
Ramp, fs_hot_high        3.109  3.098  2.798  2.821  2.848  2.880  2.917  2.957
Enable, slow_cold        2.680  2.738  2.752  2.768  2.776  2.757  2.472  2.558  2.788
======================== ====== ====== ====== ====== ====== ====== ====== ====== ======

The 75 fF column is from a copy with the plates the other way round; the drawn orientation gives
2.67 us at fast_hot and 2.76 us after enable at slow_cold. The figures jump where the small peak
that follows the dip, or the ringing after enable, moves across the 1 mV band's edge, so neighbouring
columns can differ by a quarter microsecond. From 75 to 152 fF the three corners of the
specification keep at least 0.22 us; below 75 fF fast_hot keeps only 0.06 to 0.11 us after the ramp.
Of those sizes 75 fF does best at the crossings, with one miss (3.055 us at fast_slow_passives).
At 38 fF every crossing would just meet 3 us (2.997 us at fast_slow_passives), but fast_hot would
keep 0.07 us, so 75 fF was taken then.

The settle time after the ramp is decided by whether the small positive peak that follows the dip at
the end of the ramp stays inside the 1 mV band, and the core loop's compensation hardly moves it
(failure note, start-up after the ramp at the high-supply crossings). The buffer's speed does. With
the buffer's tail at 6.7 uA, the limiter and CV at 52 fF (5.85 x 5.85 um), the ramp start-up reads
at most 1.90 / 1.15 / 2.56 us at the three corners over 60 samples (full run) and at most 2.963 us at the
crossings (``make crossed``); with CV left at 75 fF the crossings read 2.98 us. With the soft start,
which is released through the whole ramp, it reads at most 2.55 us over 60 samples (soft-start run)
and at most 2.948 us at the crossings. VREF runs 14 to
15 mV below its final value while the supply ramps at tt and fast_hot (full run), and 7 to 18 mV at
the crossings. CV also raises PSRR at
1 kHz, from 63.5 to 66.7 dB at tt without mismatch in the design before this step, by cancelling
part of the pair's capacitive path from the supply.

The powerup bench powers the macro down after the ramp has settled and enables it again, and fails
when the two final values differ by more than 1 mV (figure reenable_mv). A false resting state at
0.35 V passes the band check but not this one (tests/test_figures.py).

Supply dip
~~~~~~~~~~

The dip bench holds the enabled reference at the corner's supply, drops the supply source to 1.2 V
for 2 us with 100 ns edges and returns it; EN is tied to the supply through its pin and dips with it.
At 1.2 V the core cannot hold its current and A, B and VC sink. At the return edge the taps are lifted
by about 0.38 V through the pair's gate-to-well capacitance and AO rises with the tail node, so the
copies drive VC to about 1 V before the loop takes over. Before this step the core then collapsed
at fast_hot and restarted by its asymmetry, and VREF, held up by the buffer while MIRG sat at VDD,
recovered 3.7 us after the supply was back. With the wake-up step's changes the recovery took 1.29
to 2.20 us over 60 samples and the output after the dip equalled the one before within 2 uV (full
run); both rows are met and binding. The core's current still collapses for about 0.5 us after the
return edge at fast_hot, and the buffer's filtered tail half carries VREF through it (failure note,
buffer without current after a dip). With the soft start the recovery takes 1.17 to 2.07 us and the
output after the dip equals the one before within 0.3 uV (soft-start run). The overshoot is 60 to
424 mV, worst at fast_hot, and stays a stretch row (attempts note).

Power-down
----------

Every inner node is held by a device when EN is low. ``make pdnodes`` (``tools/pdnodes.py``) reads
each node 26 us into power-down after a 5 us burst, from a transient of the schematic at the three
corners, and fails when a node lies more than 50 mV from both rails. Every node lies within 0.1 mV
of its rail at tt, slow_cold and fast_hot.

=================================== ======= ===============================================
Node                                Rail    Held by
=================================== ======= ===============================================
ENB                                 VDD     enable inverter
MIRG                                VDD     XMU (enable), through the master
SA, SB, SC (copy sources)           VDD     the copies' degeneration resistors
ST (buffer tail source)             VDD     XRST
AO                                  VSS     XMAO (enable)
A, B                                VSS     XMRA, XMRB (core)
TA, TB                              VSS     R1B, R2B
EQ2, E2 and every trim node         VSS     R0, the trim segments and switches
VC                                  VSS     R3
SD (driver source)                  VSS     RDEG
amplifier TAIL, D                   VSS     XMRT, XMR
amplifier TS (tail switch drain)    VSS     XRT to TAIL
amplifier S1, S2                    VSS     load degeneration
buffer TAIL, D                      VSS     XMRT, XMRD (buffer)
VREF                                VSS     XMV (enable)
=================================== ======= ===============================================

Loop stability
--------------

The loop bench breaks the core loop at AO and the buffer loop at FB with the two-injection method
(a series voltage probe and a shunt current probe, both with no DC value, so the closed-loop
operating point stands). The return ratio is ::

    T = 1 / (A + D + 2 (A D - B C)) - 1

with A, B the probe voltage and current for the voltage injection and C, D those for the current
injection.

Node B carries 32 units of substrate capacitance behind the Q2 branch, a pole near 1 MHz, and B is
the negative path while A is the positive one, so a lag at B alone puts a right-half-plane zero
near twice that frequency. C2A (0.45 pF from B to TB) takes back part of that lag. In the
schematic the pair's own gate-to-drain overlap from OUT to INN, with the pair 520 um wide, acted as
a Miller capacitor. The extracted devices carry less overlap (the kit's pre_layout switch), and the
loop's margin fell from 58 to 31 degrees at typical. We found this by moving one block at a time to
its layout and then one device parameter at a time. A drawn 74 fF capacitor from OUT to INN now
does that job, and C_AO fell to 0.1 pF to keep start-up at slow_cold under 3 us. The tap ratio
stays near 0.62, since a higher one lost margin (failure note). In the drawn core B's channel tracks
keep 1.4 um from their neighbours: at 0.5 um their coupling into B had cut the margin at fast_hot to
45.5 degrees (failure note, start-up at slow_cold after the floorplan). The margins are now 53.0 to
63.7 degrees for the core loop and 74.8 to 77.4 for the buffer (soft-start run, no mismatch), and
the core loop crosses over at 0.72 / 1.02 / 1.32 MHz at slow_cold / tt / fast_hot (the model bench's
loop deck in the same run). The window was not narrowed in this step (attempts note).

Supply rejection
----------------

Three changes raised PSRR at 1 kHz from 45 dB without mismatch in the first cut to 58 to 65 dB
(schematic, scratch runs): the 26/14 pair at 0.7 um keeps the pair deep in weak inversion; the
weak-inversion load moves D by only about 0.15 V per volt of supply where an 8/16 um load moved it
0.29 V; and the resistor tail's current follows VDD about half as much as the triode device's.
The copies' degeneration raises their output resistance as well, and CV cancels part of the pair's
capacitive path at 1 kHz (supply ramp, above). On the extracted layout PSRR at 1 kHz is 47.0 to
70.7 dB over the 60 samples of the soft-start run (49.1 to 69.5 dB in the full run), worst at
slow_cold, where it was 53.8 to 72.4 dB before the limiter: at slow_cold AO stands 0.56 V above MIRG, the limiter's settled current of 0.17 nA
depends on that difference, and MIRG follows the supply while AO does not (failure note, limiter too
strong). The psrr bench still prints the amplifier's input-referred supply sensitivity
(amp_input_uv_per_v).

Over frequency
~~~~~~~~~~~~~~

The psrr bench sweeps 10 Hz to 30 MHz and prints the rejection at 1 MHz and at 20.8 MHz, the radio's
transmitter pulse rate and its receiver's highest quench rate, and the least value over the sweep.
The least value lies at 1.0 to 1.7 MHz at every corner, at the core loop's crossover, and there VREF
carries more ripple than VDD: -3.3 to -5.5 dB over the 60 samples (full run, and the soft-start
run alike). At 20.8 MHz the
rejection is 32 to 34 dB. The scratch runs of the attempts note (extracted netlists of the design
before this step, no mismatch, tt) located the dip:

- CV is not what sets it. Without CV the least value falls from -2.5 to -3.0 dB, and with CV's bottom
  plate on VSS it rises to -1.5 dB, so CV's path partly cancels another one.
- At 1 MHz MIRG moves against VDD 2.6 dB more than VDD itself moves, and AO moves 1.1 dB more, while
  the taps' difference stays 23 dB below VDD. The ripple enters at the amplifier's output, not
  through the loop's input.
- With the amplifier's n-well alone on an ideal quiet source, VREF's ripple at 1 MHz falls from
  +2.2 dB to -6.5 dB; with the tail switch's source quiet as well, to -12.9 dB. The pair's
  gate-to-well and drain-to-well capacitances and the tail resistor's supply current reach AO, and
  near the crossover the loop can neither correct nor damp them.

The design of this step moved the least value down by 1 to 3.5 dB, most of it with the faster
buffer (from -2.6 to -4.8 dB at tt in scratch runs) and 0.3 dB with CV's 52 fF. The trade with the ramp is that CV and the buffer's
speed are what keep the ramp start-up at the 1.98 V crossings under 3 us, so neither can be given up
for rejection near 1 MHz. 20 dB there needs the amplifier's well and tail kept off the supply at high
frequency without the drift that a filter on the well brought (failure note), and stays a stretch
goal.

Trim
----

The trim law was fitted to a code sweep at typical by ``make trimlaw`` (``tools/trimlaw.py``,
schematic): A = 0.3837 V and B = 0.2163 V, with R3/R1 = 0.575, R0 = 163.67 kohm +
(63 - code) x 989.8 ohm and a largest residue of 0.13 mV. These are the design values in
``model/trim.py``.

The trim bench reads VREF at code 32 after enable, computes the code with the production procedure,
reads it again at that code at 27 C and 1.8 V, and then reads VREF over -20 to 85 C at the
corner's supply from operating points. The operating points save four fifths of the bench's
transient time, and the second deck checks them twice: an operating point at the verification
code must agree with the verification reading's settled transient within 0.1 mV, so the operating
points are the settled working state, and an operating point at mid-code must agree with the first
deck's mid-code reading within 0.1 mV, so the second deck holds the same sample. A repeated mid-code
transient did the second check before and cost a third of the bench's time.

Noise
-----

The noise bench first checks that rppd makes thermal noise. One 100 kohm rppd resistor, probed by a
current source with no DC value, gives an output noise equal to sqrt(4kTR) (rppd_4ktr_ratio = 1.00).
The noise deck switches ngspice back to its Sparse solver, because KLU gives wrong .noise results,
while the other benches use KLU (the extracted core's thousands of coupling capacitors made the
Sparse solver fill in and run over a hundred times slower).

Layout and extraction
---------------------

The five blocks are drawn by ``make layout`` and assembled into the macro, as the layout notes
describe. Each block has its own configuration of kind analog (zero DRC errors in KLayout's deck, an LVS match in netgen,
and one row on the block alone), and ``make magic-drc`` runs Magic's DRC as well. The models
configuration simulates their extracted netlists (``parasitics = "c"``), and the macro's own
configuration simulates the whole macro extracted flat.

Crossed corners
---------------

``make crossed`` runs the startup, powerup, loop, psrr, powerdown and trim benches once, without
mismatch, at eight crossings of the specification's ranges (``benches/crossed.toml``). It is not part
of CI. The figures below are from its run on all five blocks extracted at commit 479f716
(``build/crossed/summary.txt``). The powerdown bench runs at the crossing's own temperature there,
not at 85 C.

=================== ===== ==== ====== ======== ======== ====== ====== ========== ==========
Crossing            MOS   VDD  Temp   Start-up Start-up Core   Buffer PSRR 1 kHz Trimmed
                          (V)  (C)    enable   ramp     margin margin (dB)       output, coeff.
                                      (us)     (us)     (deg)  (deg)             (mV, ppm/C)
=================== ===== ==== ====== ======== ======== ====== ====== ========== ==========
cold_high           ss    1.98 -20    2.46     2.947    69.5   75.3   57.1       599.74, 10.3
hot_low             ff    1.62 85     1.61     1.017    49.0   74.5   61.8       599.93, 5.9
slow_fast_passives  ss    1.62 -20    2.09     1.060    53.4   76.2   52.2       600.32, 7.8
fast_slow_passives  ff    1.98 85     2.63     2.948    63.9   76.3   66.5       600.27, 7.8
sf_cold_low         sf    1.62 -20    2.23     0.922    62.6   75.4   57.5       599.73, 5.8
sf_hot_high         sf    1.98 85     2.25     2.730    58.1   75.7   64.4       599.73, 10.8
fs_cold_low         fs    1.62 -20    2.30     0.916    59.7   76.4   59.5       599.64, 6.2
fs_hot_high         fs    1.98 85     2.28     2.708    55.4   76.0   67.3       599.64, 12.9
=================== ===== ==== ====== ======== ======== ====== ====== ========== ==========

Resistors, capacitors and npn follow the MOS corner at cold_high (wcs) and hot_low (bcs), are fast
(bcs) with slow MOS at slow_fast_passives and slow (wcs) with fast MOS at fast_slow_passives, and are
typical at the sf and fs crossings. Every block works at every crossing, every locked row is met,
and the power-down current stays under 0.6 nA. The overshoot on the ramp is 14 to 28 mV at the
crossings. The overshoot after enable is under 0.5 mV at the crossings with hot or fast passives
and 40 to 69 mV at the three cold crossings at 1.62 V, where VC recovers slowest and SS falls
fastest against it (slow_fast_passives, with fast resistors and capacitors, reads the most).

The 1.98 V crossings are the slowest after the ramp, because there the ramp ends 1.8 us after the
supply crosses 1.62 V and the step at the end of the ramp must settle in the remaining 1.2 us.
Before the wake-up step fast_slow_passives read 3.061 us; it read 2.963 us after it and reads
2.948 us with the soft start, still the thinnest margin of the design (failure note, start-up after
the ramp at the high-supply crossings). The start-up after enable is slowest at fast_slow_passives,
2.63 us, where slow resistors and capacitors hold the soft start back longest.

Model
-----

The Python model (the model note) follows the start-up sequence above as four stages (the tail
switch, AO's slew at the wide side's share of the tail, VREF's rise with one buffer tail half at once
and the other behind its filter, and the loop's settling from VC's burst with AO at its upper limit),
and the output, its coefficient and its noise from the core's equations, each with parameters from
block simulations at the corner. On the sign-off run of 9a7d29e, with all five blocks extracted, it
reads the start-up 6.5 % long at tt, and the output at mid-code within 0.2 mV of the whole reference
at the three corners.

