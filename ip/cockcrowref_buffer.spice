.subckt cockcrowref_buffer VDD VSS IN OUT FB BIASG ENB

* TAIL
* two halves, degenerated like the core's copies so MIRG sets their current; the second half's gate is a
* low-pass copy of MIRG, referred to VDD, so VREF starts its slew at half the tail and is not carried along by
* the copies' burst while A and B charge; once settled both halves carry the same current
XMT TAIL BIASG ST ST sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 8 um2 of gate on MIRG; at slow_cold only 0.12 V across it, in triode, and the halves still give 5.6 uA
XRST VDD ST VSS rppd w=2u l=430u  $ 55k; the two halves carry 6.7 uA at tt, for a fast recovery at the end of the supply ramp
XMT2 TAIL BG ST2 ST2 sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ matches XMT
XRST2 VDD ST2 VSS rppd w=2u l=430u  $ matches XRST
XRF BIASG BG VSS rppd w=0.5u l=1945u  $ 1 Mohm; with XCF and its own capacitance 0.45 us at tt
XCF BG VDD cap_cmim w=15u l=15u  $ 0.34 pF; top plate on BG, so the bottom plate's substrate capacitance sits on VDD

* PAIR
* bulk tied to source keeps VSG low enough at slow_cold
XMI D IN TAIL TAIL sg13_hv_pmos w=80u l=1u ng=4 as=22p ad=15.2p ps=163.5u pd=81.5u  $ 80 um2 for 0.5 mV; half the 160 um2 pair's gate capacitance on VC, which the tail's rise couples into VC
XMF OUT FB TAIL TAIL sg13_hv_pmos w=80u l=1u ng=4 as=22p ad=15.2p ps=163.5u pd=81.5u  $ matches XMI

* LOAD
XMN1 D D VSS VSS sg13_hv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ strong inversion, 64 um2 for matching
XMN2 OUT D VSS VSS sg13_hv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ matches XMN1

* POWER-DOWN
* TAIL and D are held at VSS; ST, ST2 and BG follow MIRG to VDD
XMRT TAIL ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ minimum size; holds TAIL at VSS against the off tail's leakage
XMRD D ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ minimum size; holds D, which its diode load leaves near 0.13 V

.ends cockcrowref_buffer
