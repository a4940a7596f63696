Model start-up read from the loop alone
=======================================

The first start-up model took the core loop's crossover and phase margin from the loop bench's
.ac, treated the loop as two poles, and counted the time for its step response to come within
1 mV of 600 mV after AO reached the driver's threshold. On the extracted core at tt without
mismatch it gave 1.32 us against the transistors' 2.17 us (39 % short), 1.53 against 2.76 us at
slow_cold and 1.19 against 1.90 us at fast_hot. These figures come from scratch scripts, not kept,
on the loop bench's records and on copies of the startup deck run without mismatch on the extracted
core before the model existed.

Cause: after AO reaches its level the copies drive VC up to 0.98 V at tt while the buffer slews its
5 pF at its tail current, about 0.8 V/us. VREF arrives at its final value some 0.5 to 0.8 us after
AO, well past the overshoot of the core, and the loop then removes an error of the order of the
whole output. A fit of the loop gain (rational, orders up to 5/6) showed no closed-loop pole slower
than the two-pole picture's, so the missing time is the buffer's slew, not a slow loop mode.
Adding a VC pole and the slew limit to a linear cascade still left it 33 % short.

A second form took AO's slew from the amplifier's DC output current at three levels of AO. That
current is (r-1)/(r+1) of the tail once the NMOS load conducts, and read 0.289 us for AO's travel at
tt where the transistors take 0.163 us. In the transient the load's diode node lags, so AO slews
at r/(1+r) of the tail, which is the current the amplifier gives into AO held at VSS.

Fix: the model counts four stages in series (``model/startup.py``): the tail switch's delay, AO's
slew at the current into AO held at VSS over the capacitance read at three levels of its travel,
VREF's rise at the buffer's slew rate, and the loop's settling from the whole output with the
damping and natural frequency of the two-pole loop. At tt it reads 1.97 us against 2.17 us.
