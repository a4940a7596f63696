.subckt cockcrowref_amp VDD VSS INP INN OUT TAILG

* TAIL
* long triode device, on from ENB alone so it runs before any core current exists
XMT TAIL TAILG VDD VDD sg13_hv_pmos w=1u l=6u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 2.9 uA at typical, VSD 0.6 V

* PAIR
* OUT side 22/18 wider, so zero differential input raises OUT by n VT ln(22/18)
XM1 D INP TAIL VDD sg13_hv_pmos w=360u l=1.4u ng=18 as=74.4p ad=68.4p ps=407u pd=367u  $ weak inversion, gm/ID 26; L for output resistance
XM2 OUT INN TAIL VDD sg13_hv_pmos w=440u l=1.4u ng=22 as=89.6p ad=83.6p ps=489u pd=448u  $ 22 fingers against 18, about 8 mV

* LOAD
XMN1 D D S1 VSS sg13_hv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ long, low gm keeps its offset share near 0.4 mV
XMN2 OUT D S2 VSS sg13_hv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ matches XMN1
XRL1 S1 VSS VSS rppd w=0.5u l=19u  $ 10k, light, so D moves little with the tail current
XRL2 S2 VSS VSS rppd w=0.5u l=19u  $ matches XRL1

* START-UP CAPACITANCE
* D is slower than OUT, so OUT crosses the driver threshold before the load conducts
XCD D VSS cap_cmim w=11.5u l=11.5u  $ 0.2 pF, near C_AO, so the width ratio alone decides the lead
XCO OUT VSS cap_cmim w=11.5u l=11.5u  $ 0.2 pF, with the pair's drain sets the core loop's dominant pole

* POWER-DOWN
XMR D TAILG VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ empties D between bursts

* ESTIMATED WIRE LOADS
XWTAIL TAIL VSS cparasitic c=10f  $ estimated route
XWD D VSS cparasitic c=5f  $ estimated route
.ends cockcrowref_amp
