.subckt cockcrowref_buffer VDD VSS IN OUT FB BIASG ENB

* TAIL
* degenerated like the core's copies, so MIRG sets its current
XMT TAIL BIASG ST ST sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 8 um2 of gate on MIRG; VSG 1.1 V at slow_cold leaves it 0.2 V to saturate
XRST VDD ST VSS rppd w=2u l=271.8u  $ 35k, 0.14 V, so the tail leaves triode at slow_cold; 4 uA slews 5 pF at 0.8 V/us

* PAIR
* bulk tied to source keeps VSG low enough at slow_cold
XMI D IN TAIL TAIL sg13_hv_pmos w=160u l=1u ng=8 as=37.2p ad=30.4p ps=245u pd=163u  $ weak inversion, low VSG; 160 um2 for 0.36 mV
XMF OUT FB TAIL TAIL sg13_hv_pmos w=160u l=1u ng=8 as=37.2p ad=30.4p ps=245u pd=163u  $ matches XMI

* LOAD
XMN1 D D VSS VSS sg13_hv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ strong inversion, 64 um2 for matching
XMN2 OUT D VSS VSS sg13_hv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ matches XMN1

* POWER-DOWN
XMRT TAIL ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ holds TAIL at VSS
XMRD D ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ holds D, which its diode load leaves near 0.13 V

* ESTIMATED WIRE LOADS
XWTAIL TAIL VSS cparasitic c=5f  $ estimated route
XWD D VSS cparasitic c=5f  $ estimated route
XWOUT OUT VSS cparasitic c=20f  $ estimated route
.ends cockcrowref_buffer
