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
* every matched resistor of the core is a whole number of 79.6 um units, 1 um wide
* tap at 0.62 of the diode voltage keeps the amplifier pair in headroom at slow_cold
* TA has no capacitor, so the positive path fades first above the crossover
XR1A A TA VSS rppd w=1u l=1194.0u  $ 15 units of 79.6 um, 309k; 1 um wide, since a ratio error here is CTAT
XR1B TA VSS VSS rppd w=1u l=1990.0u  $ 25 units, 515k; tap at 25/40 of A
XR2A B TB VSS rppd w=1u l=1194.0u  $ matches R1A
XR2B TB VSS VSS rppd w=1u l=1990.0u  $ matches R1B
XC2A B TB cap_cmim w=17.3u l=17.3u  $ 0.45 pF, a third of flat, best margin in a sweep

* PTAT RESISTOR, FIXED PART
XR0 EQ2 E2 VSS rppd w=1u l=636.8u  $ 8 units, 164k, with 31 trim units near zero slope at mid-code

* OUTPUT RESISTOR
XR3 VC VSS VSS rppd w=1u l=1830.8u  $ 23 units, 472k; R3/R1 = 23/40 puts 600 mV at the zero-slope point

* RAMP TRACKING
* while the supply ramps, the pair's gate-to-well displacement current lifts both taps, the loop answers
* with less copy current, and VC lags the ramp by about 20 mV; this capacitor's displacement current makes up part of it
* top plate on VC, so the bottom plate's capacitance to the substrate sits on VDD
XCV VC VDD cap_cmim w=5.85u l=5.85u  $ 52 fF; with the faster buffer it keeps the ramp start-up at the 1.98 V crossings under 3 us, where 75 fF left 20 ns

* DRIVER
XMD MIRG AO SD VSS sg13_hv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u  $ weak inversion, gm times RDEG near 3
XRDEG SD VSS VSS rppd w=0.5u l=67.9u  $ 35k keeps the driver in saturation at slow_cold with MIRG near 0.36 V

* MASTER
* its error is common to every copy and the loop removes it, so it is small and undegenerated for a fast MIRG
XMM MIRG MIRG VDD VDD sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ about 3 uA at the copies' VSG plus degeneration

* COPIES
* identical, each in its own well on its source, degenerated so that matching comes from the resistors
XMA A MIRG SA SA sg13_hv_pmos w=12u l=4u as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ 48 um2, gate load on MIRG kept under 0.5 pF
XRSA VDD SA VSS rppd w=1u l=1114.4u  $ 14 units, 287k, 0.36 V, cuts the copy error about 4 times against none
XMB B MIRG SB SB sg13_hv_pmos w=12u l=4u as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ as XMA; the B copy moves VREF most
XRSB VDD SB VSS rppd w=1u l=1114.4u  $ matches XRSA
XMC VC MIRG SC SC sg13_hv_pmos w=12u l=4u as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ as XMA
XRSC VDD SC VSS rppd w=1u l=1114.4u  $ matches XRSA

* POWER-DOWN
* B holds its charge for about 1 us through R2 alone, and a burst that starts on a charged B
* begins with TB above TA, against the built-in offset
XMRA A ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ empties A, 20 ns
XMRB B ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ empties B, 20 ns

.ends cockcrowref_core
