.subckt cockcrowref_buffer VDD VSS IN OUT FB BIASG EN ENB

* TAIL
* two halves, degenerated like the core's copies so MIRG sets their current, one into each side of the pair,
* so that a resistor between the two sources degenerates the pair during the soft start
XMT SI BIASG ST ST sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 8 um2 of gate on MIRG; at slow_cold only 0.12 V across it, in triode, and the halves still give 5.6 uA
XRST VDD ST VSS rppd w=2u l=430u  $ 55k; the two halves carry 6.7 uA at tt, for a fast recovery at the end of the supply ramp
XMT2 SF BIASG ST2 ST2 sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ matches XMT
XRST2 VDD ST2 VSS rppd w=2u l=430u  $ matches XRST

* PAIR
* each device in its own well on its own source: with a common well, the well's move at the release and
* during the soft start coupled through the input device's gate into VC, 0.1 pF on R3's 472 kohm
XMI D IN SI SI sg13_hv_pmos w=80u l=1u ng=4 as=22p ad=15.2p ps=163.5u pd=81.5u  $ 80 um2 for 0.5 mV of offset
XMF OUT FB SF SF sg13_hv_pmos w=80u l=1u ng=4 as=22p ad=15.2p ps=163.5u pd=81.5u  $ matches XMI

* SOFT START
* after enable the pair works through 400 kohm between its sources, so VREF follows VC as a linear low-pass
* of about 2 us into 5 pF instead of slewing, and the copies' burst at VC reaches VREF only faded; the switch
* then shorts the resistor as SS falls from VDD with ENB, and the buffer is at full speed from about 1.5 us
* after enable on, through the end of a supply ramp, a supply dip and every small-signal recovery
XRDI SI MID VSS rppd w=0.5u l=389u  $ 200k, half of the degeneration
XRDF MID SF VSS rppd w=0.5u l=389u  $ matches XRDI; MID holds the two halves in power-down
XMSW SI SS SF SF sg13_hv_pmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ about 2 kohm once SS is low, a fifth of the pair's 1/gm
XRF ENB SS VSS rppd w=0.5u l=3890u  $ 2 Mohm; with XCF and its own capacitance SS falls over about 1.5 us at tt
XCF SS VSS cap_cmim w=22u l=22u  $ 0.73 pF; on VSS, so SS stays at ground through a supply dip and a ramp
XMSR SS EN VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ minimum size; sets SS to VDD in power-down within 0.1 us, so a short gap re-arms the soft start

* LOAD
XMN1 D D VSS VSS sg13_hv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ strong inversion, 64 um2 for matching
XMN2 OUT D VSS VSS sg13_hv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ matches XMN1

* POWER-DOWN
* MID and D are held at VSS, and SI and SF with MID through the degeneration; ST and ST2 follow MIRG to VDD
XMRT MID ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ minimum size; holds the sources at VSS against the off tail's leakage
XMRD D ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ minimum size; holds D, which its diode load leaves near 0.13 V

.ends cockcrowref_buffer
