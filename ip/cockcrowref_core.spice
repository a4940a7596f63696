.subckt cockcrowref_core VDD VSS AO MIRG TA TB VC E2 ENB

* Q1 ARRAY, 4 UNITS
* separate units so each draws its own saturation current
XQ1_1 A A VSS VSS npn13G2 Nx=1  $ Q1 unit, 0.14 uA
XQ1_2 A A VSS VSS npn13G2 Nx=1  $ Q1 unit, 0.14 uA
XQ1_3 A A VSS VSS npn13G2 Nx=1  $ Q1 unit, 0.14 uA
XQ1_4 A A VSS VSS npn13G2 Nx=1  $ Q1 unit, 0.14 uA

* Q2 ARRAY, 32 UNITS
XQ2_1 B B EQ2 VSS npn13G2 Nx=1  $ Q2 unit, 17 nA, 8 times Q1's area in all
XQ2_2 B B EQ2 VSS npn13G2 Nx=1  $ Q2 unit, 17 nA, 8 times Q1's area in all
XQ2_3 B B EQ2 VSS npn13G2 Nx=1  $ Q2 unit, 17 nA, 8 times Q1's area in all
XQ2_4 B B EQ2 VSS npn13G2 Nx=1  $ Q2 unit, 17 nA, 8 times Q1's area in all
XQ2_5 B B EQ2 VSS npn13G2 Nx=1  $ Q2 unit, 17 nA, 8 times Q1's area in all
XQ2_6 B B EQ2 VSS npn13G2 Nx=1  $ Q2 unit, 17 nA, 8 times Q1's area in all
XQ2_7 B B EQ2 VSS npn13G2 Nx=1  $ Q2 unit, 17 nA, 8 times Q1's area in all
XQ2_8 B B EQ2 VSS npn13G2 Nx=1  $ Q2 unit, 17 nA, 8 times Q1's area in all
XQ2_9 B B EQ2 VSS npn13G2 Nx=1  $ Q2 unit, 17 nA, 8 times Q1's area in all
XQ2_10 B B EQ2 VSS npn13G2 Nx=1  $ Q2 unit, 17 nA, 8 times Q1's area in all
XQ2_11 B B EQ2 VSS npn13G2 Nx=1  $ Q2 unit, 17 nA, 8 times Q1's area in all
XQ2_12 B B EQ2 VSS npn13G2 Nx=1  $ Q2 unit, 17 nA, 8 times Q1's area in all
XQ2_13 B B EQ2 VSS npn13G2 Nx=1  $ Q2 unit, 17 nA, 8 times Q1's area in all
XQ2_14 B B EQ2 VSS npn13G2 Nx=1  $ Q2 unit, 17 nA, 8 times Q1's area in all
XQ2_15 B B EQ2 VSS npn13G2 Nx=1  $ Q2 unit, 17 nA, 8 times Q1's area in all
XQ2_16 B B EQ2 VSS npn13G2 Nx=1  $ Q2 unit, 17 nA, 8 times Q1's area in all
XQ2_17 B B EQ2 VSS npn13G2 Nx=1  $ Q2 unit, 17 nA, 8 times Q1's area in all
XQ2_18 B B EQ2 VSS npn13G2 Nx=1  $ Q2 unit, 17 nA, 8 times Q1's area in all
XQ2_19 B B EQ2 VSS npn13G2 Nx=1  $ Q2 unit, 17 nA, 8 times Q1's area in all
XQ2_20 B B EQ2 VSS npn13G2 Nx=1  $ Q2 unit, 17 nA, 8 times Q1's area in all
XQ2_21 B B EQ2 VSS npn13G2 Nx=1  $ Q2 unit, 17 nA, 8 times Q1's area in all
XQ2_22 B B EQ2 VSS npn13G2 Nx=1  $ Q2 unit, 17 nA, 8 times Q1's area in all
XQ2_23 B B EQ2 VSS npn13G2 Nx=1  $ Q2 unit, 17 nA, 8 times Q1's area in all
XQ2_24 B B EQ2 VSS npn13G2 Nx=1  $ Q2 unit, 17 nA, 8 times Q1's area in all
XQ2_25 B B EQ2 VSS npn13G2 Nx=1  $ Q2 unit, 17 nA, 8 times Q1's area in all
XQ2_26 B B EQ2 VSS npn13G2 Nx=1  $ Q2 unit, 17 nA, 8 times Q1's area in all
XQ2_27 B B EQ2 VSS npn13G2 Nx=1  $ Q2 unit, 17 nA, 8 times Q1's area in all
XQ2_28 B B EQ2 VSS npn13G2 Nx=1  $ Q2 unit, 17 nA, 8 times Q1's area in all
XQ2_29 B B EQ2 VSS npn13G2 Nx=1  $ Q2 unit, 17 nA, 8 times Q1's area in all
XQ2_30 B B EQ2 VSS npn13G2 Nx=1  $ Q2 unit, 17 nA, 8 times Q1's area in all
XQ2_31 B B EQ2 VSS npn13G2 Nx=1  $ Q2 unit, 17 nA, 8 times Q1's area in all
XQ2_32 B B EQ2 VSS npn13G2 Nx=1  $ Q2 unit, 17 nA, 8 times Q1's area in all

* CTAT DIVIDERS
* tap at 0.62 of the diode voltage keeps the amplifier pair in headroom at slow_cold
* TA has no capacitor, so the positive path fades first above the crossover
XR1A A TA VSS rppd w=0.5u l=599.1u  $ 308k, upper part of R1
XR1B TA VSS VSS rppd w=0.5u l=976.7u  $ 502k, lower part of R1
XR2A B TB VSS rppd w=0.5u l=599.1u  $ matches R1A
XR2B TB VSS VSS rppd w=0.5u l=976.7u  $ matches R1B
XC2A B TB cap_cmim w=17.3u l=17.3u  $ 0.45 pF, a third of flat, best margin in a sweep

* PTAT RESISTOR, FIXED PART
XR0 EQ2 E2 VSS rppd w=0.5u l=209.6u  $ 107.8k, with 31 trim units at mid-code zero slope at typical

* OUTPUT RESISTOR
XR3 VC VSS VSS rppd w=0.5u l=898u  $ 461k sets 600 mV at mid-code, typical

* DRIVER
XMD MIRG AO SD VSS sg13_hv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u  $ weak inversion, gm times RDEG near 5
XRDEG SD VSS VSS rppd w=0.5u l=97u  $ 50k sets the driver gain, loop gain beyond the amplifier near 0.3

* MASTER, 3 UNITS
XMM1 MIRG MIRG VDD VDD sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ unit, Vov 0.27 V at 1.31 uA
XMM2 MIRG MIRG VDD VDD sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ unit
XMM3 MIRG MIRG VDD VDD sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ unit

* UNIT COPIES
* identical so a supply step moves all three currents alike
XMA A MIRG VDD VDD sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ unit
XMB B MIRG VDD VDD sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ unit
XMC VC MIRG VDD VDD sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ unit

* POWER-DOWN
* B holds its charge for about 1 us through R2 alone, and a burst that starts on a charged B
* begins with TB above TA, against the built-in offset
XMRA A ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ empties A, 20 ns
XMRB B ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ empties B, 20 ns

* ESTIMATED WIRE LOADS
XWA A VSS cparasitic c=15f  $ estimated route
XWB B VSS cparasitic c=15f  $ estimated route
XWTA TA VSS cparasitic c=5f  $ estimated route
XWTB TB VSS cparasitic c=5f  $ estimated route
XWAO AO VSS cparasitic c=5f  $ estimated route
XWMIRG MIRG VSS cparasitic c=20f  $ estimated route
XWVC VC VSS cparasitic c=10f  $ estimated route
XWE EQ2 VSS cparasitic c=10f  $ estimated route
.ends cockcrowref_core
