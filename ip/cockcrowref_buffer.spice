.subckt cockcrowref_buffer VDD VSS IN OUT FB BIASG EN ENB

* TAIL
* two halves, degenerated like the core's copies so MIRG sets their current; the second half's gate is a
* low-pass copy of MIRG, referred to VDD, which keeps the buffer's current through the short collapse of the
* core's current after a supply dip at fast_hot, so VREF follows VC down instead of standing at 0.8 V
XMT TAIL BIASG ST ST sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 8 um2 of gate on MIRG; at slow_cold only 0.12 V across it, in triode, and the halves still give 5.6 uA
XRST VDD ST VSS rppd w=2u l=430u  $ 55k; the two halves carry 6.7 uA at tt, for a fast recovery at the end of the supply ramp
XMT2 TAIL BG ST2 ST2 sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ matches XMT
XRST2 VDD ST2 VSS rppd w=2u l=430u  $ matches XRST
XRB BIASG BG VSS rppd w=0.5u l=1945u  $ 1 Mohm; with XCB about 0.3 us, enough to bridge the collapse; 0.34 pF cost 0.1 to 0.2 us of start-up at slow_cold
XCB BG VDD cap_cmim w=10u l=10u  $ 0.15 pF; top plate on BG, so the bottom plate's substrate capacitance sits on VDD

* PAIR
* each device in its own well on its own source: a well that moved with the tail node coupled through the
* input device's gate into VC, 0.1 pF on R3's 472 kohm
XMI D IN SI SI sg13_hv_pmos w=80u l=1u ng=4 as=22p ad=15.2p ps=163.5u pd=81.5u  $ 80 um2 for 0.5 mV of offset
XMF OUT FB SF SF sg13_hv_pmos w=80u l=1u ng=4 as=22p ad=15.2p ps=163.5u pd=81.5u  $ matches XMI

* SOFT START
* after enable the tail reaches each source through 150 kohm, so VREF follows VC as a linear low-pass into 5 pF
* instead of slewing, and the copies' burst at VC reaches VREF faded; at slow_cold the drop across the
* resistors also starves the tail halves, which slows VREF most where VC recovers slowest; the switches then
* short the resistors as SS falls from VDD with ENB, and the buffer is at full speed from about 2 us after
* enable on, through the end of a supply ramp, a supply dip and every small-signal recovery
XRDI TAIL SI VSS rppd w=0.5u l=291u  $ 150k
XRDF TAIL SF VSS rppd w=0.5u l=291u  $ matches XRDI
XMSI SI SS TAIL TAIL sg13_hv_pmos w=20u l=0.45u as=6.8p ad=6.8p ps=40.68u pd=40.68u  $ about 1 kohm once SS is low, a tenth of the pair's 1/gm
XMSF SF SS TAIL TAIL sg13_hv_pmos w=20u l=0.45u as=6.8p ad=6.8p ps=40.68u pd=40.68u  $ matches XMSI
XRF ENB SS VSS rppd w=0.5u l=3890u  $ 2 Mohm; with XCF and its own capacitance SS falls over about 1.5 us at tt
XCF SS VSS cap_cmim w=19u l=19u  $ 0.54 pF; on VSS, so SS stays at ground through a supply dip and a ramp
XMSR SS EN VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ minimum size; sets SS to VDD in power-down within 0.1 us, so a short gap re-arms the soft start

* LOAD
XMN1 D D VSS VSS sg13_hv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ strong inversion, 64 um2 for matching
XMN2 OUT D VSS VSS sg13_hv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ matches XMN1

* POWER-DOWN
* TAIL and D are held at VSS, and SI and SF with TAIL through the degeneration; ST, ST2 and BG follow MIRG to VDD
XMRT TAIL ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ minimum size; holds the sources at VSS against the off tail's leakage
XMRD D ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ minimum size; holds D, which its diode load leaves near 0.13 V

.ends cockcrowref_buffer
