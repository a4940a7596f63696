.subckt cockcrowref_amp VDD VSS INP INN OUT TAILG

* TAIL
* an ENB switch and a resistor, on before any core current exists; against a triode device the current
* no longer follows the gate drive, so it moves half as much with VDD and the offset's supply
* sensitivity changes less with temperature
XMT TS TAILG VDD VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ switch, under 10 kohm on, t_setup under 1 ns
XRT TS TAIL VSS rppd w=0.5u l=291.1u  $ 150k, 4 uA at typical with 0.6 V across it

* PAIR
* OUT side 26/14 wider, so zero differential input raises OUT by n VT ln(26/14), about 24 mV
* bulk at VDD: its body effect gives D and OUT the headroom that a source-tied bulk takes away
XM1 D INP TAIL VDD sg13_hv_pmos w=280u l=0.7u ng=14 as=59.52p ad=53.2p ps=325.6u pd=285.6u  $ weak inversion, short for less gate-to-well capacitance
XM2 OUT INN TAIL VDD sg13_hv_pmos w=520u l=0.7u ng=26 as=104.2p ad=98.8p ps=569.8u pd=530.4u  $ 26 fingers against 14

* BALANCE FINGERS
* source and drain on TAIL, so they carry no current; they give INP the same gate-to-well capacitance as INN,
* and a supply ramp then lifts both taps alike instead of holding TB above TA
XM1C TAIL INP TAIL VDD sg13_hv_pmos w=240u l=0.7u ng=12 as=52.08p ad=45.6p ps=284.9u pd=244.8u  $ 12 fingers, 14 + 12 = 26

* LOAD
XMN1 D D S1 VSS sg13_hv_nmos w=32u l=8u as=10.9p ad=10.9p ps=64.68u pd=64.68u  $ weak inversion, so D moves little with the tail current; area for matching
XMN2 OUT D S2 VSS sg13_hv_nmos w=32u l=8u as=10.9p ad=10.9p ps=64.68u pd=64.68u  $ matches XMN1
XRL1 S1 VSS VSS rppd w=0.5u l=19.4u  $ 10k, light degeneration
XRL2 S2 VSS VSS rppd w=0.5u l=19.4u  $ matches XRL1

* DOMINANT POLE
* the load gates now give D about 1 pF, so D needs no capacitor of its own and lags OUT at enable
XCO OUT VSS cap_cmim w=8.1u l=8.1u  $ 0.1 pF, with the pair's drains and the driver's gate the dominant pole
* the pair's own gate-to-drain overlap from OUT to INN once compensated the loop, and the extracted
* layout has less of it, so a drawn Miller capacitor takes its place; top plate on INN, so the bottom
* plate's substrate capacitance loads the lower-impedance OUT
XCM INN OUT cap_cmim w=7u l=7u  $ 74 fF, 56 degrees at fast_hot extracted; 96 fF slows start-up at slow_cold past 3 us

* POWER-DOWN
XMR D TAILG VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ empties D between bursts
XMRT TAIL TAILG VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ holds TAIL at VSS, which otherwise floats near 0.5 V

.ends cockcrowref_amp
