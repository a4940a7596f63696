.subckt cockcrowref_enable VDD VSS EN ENB MIRG AO VREF

* ENB INVERTER
XMP ENB EN VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ minimum length, drives the tail gate in under 1 ns
XMN ENB EN VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ minimum length

* POWER-DOWN SWITCHES
XMU MIRG EN VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ minimum length, as XMP; holds the mirror off
XMAO AO ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ minimum size; empties the amplifier output
XMV VREF ENB VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ discharges 5 pF in about 0.1 us

* ANTI-WINDUP
* conducts only once AO stands a threshold above MIRG, which is where the driver has entered triode and more AO
* adds no current; it then holds AO there, so AO comes back at once when the loop reverses
* settled, AO - MIRG is 0.56 V at slow_cold and below 0.2 V elsewhere, so the device carries 0.2 nA or less
XMAW AO AO MIRG VSS sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ W/L 2: the ramp overshoot falls from 84 to 24 mV; W/L 8 leaked enough to cost PSRR at 1 kHz

.ends cockcrowref_enable
