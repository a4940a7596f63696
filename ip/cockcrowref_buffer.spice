.subckt cockcrowref_buffer VDD VSS IN OUT FB BIASG

* TAIL
XMT TAIL BIASG VDD VDD sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u  $ 4.2 times a unit copy, 5.5 uA slews 5 pF at 1.1 V/us

* PAIR
* bulk tied to source keeps VSG low enough at slow_cold
XMI D IN TAIL TAIL sg13_hv_pmos w=80u l=1u ng=4 as=21.2p ad=15.2p ps=122u pd=81.5u  $ weak inversion, low VSG
XMF OUT FB TAIL TAIL sg13_hv_pmos w=80u l=1u ng=4 as=21.2p ad=15.2p ps=122u pd=81.5u  $ matches XMI

* LOAD
XMN1 D D VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ strong inversion for matching
XMN2 OUT D VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ matches XMN1

* ESTIMATED WIRE LOADS
XWTAIL TAIL VSS cparasitic c=5f  $ estimated route
XWD D VSS cparasitic c=5f  $ estimated route
XWOUT OUT VSS cparasitic c=20f  $ estimated route
.ends cockcrowref_buffer
