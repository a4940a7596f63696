.subckt cockcrowref_enable VDD VSS EN ENB MIRG AO VREF

* ENB INVERTER
XMP ENB EN VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ minimum length, drives the tail gate in under 1 ns
XMN ENB EN VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ minimum length

* POWER-DOWN SWITCHES
XMU MIRG EN VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ holds the mirror off
XMAO AO ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ empties the amplifier output
XMV VREF ENB VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ discharges 5 pF in about 0.1 us

* ESTIMATED WIRE LOADS
XWENB ENB VSS cparasitic c=10f  $ estimated route
.ends cockcrowref_enable
