Model coefficient from a PTAT amplifier offset
==============================================

The first VREF model read the amplifier's offset at the corner's temperature only and scaled it in
proportion to absolute temperature, as n VT ln(26/14) would be. At tt it gave a box coefficient of
23.0 ppm/C at mid-code where the whole reference's operating points give 6.3 ppm/C, and 28.9 ppm/C
at the code that the model's trim picked where the transistors give 12.1 ppm/C (model bench at tt,
``signoff sim``, before the fix).

Cause: the offset at the working point does not follow VT alone. Read at the working point of each
temperature, it was 19.07 mV at -20 C, 22.76 mV at 27 C and 27.39 mV at 85 C, against 19.20 and
27.16 mV for the PTAT law from 27 C. The gain from the offset at the taps to VREF is about 5, so the
0.1 to 0.3 mV departures moved VREF by up to 1.2 mV at the ends of the range.

Fix: the model takes the offset at every temperature of the sweep from two block simulations. The
core is swept in AO with the amplifier's pair as the load on its taps, the amplifier is swept in its
input with the core's driver as its load, and the working point at each temperature is where the
core's tap difference equals the input that the amplifier needs for that AO. With it the model
reads 6.2 ppm/C at mid-code against 6.3 ppm/C, and 600.04 mV against the transistors' 600.17 mV.
