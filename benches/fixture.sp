* BENCH FIXTURE
* kit parts around the macro, as the radio sees it

* supply source impedance, 10 ohm of silicide
.subckt bench_supply SOURCE VDD
XR SOURCE VDD 0 rsil w=10u l=14u
.ends bench_supply

* logic pin driver, 1 kohm series
.subckt bench_pin SOURCE PIN
XR SOURCE PIN 0 rppd w=1u l=3.6u
.ends bench_pin

* VREF load, 5 pF of MIM and two radio mirror gates
* the mirror drains sit on the radio's own rail so their current stays out of IVDD
.subckt bench_load VREF RAIL
XC VREF 0 cap_cmim w=57u l=57u
XM1 RAIL VREF 0 0 sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
XM2 RAIL VREF 0 0 sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
XW VREF 0 cparasitic c=50f
.ends bench_load

* trim code on the pins, each bit through its own 1 kohm
.subckt bench_code T0 T1 T2 T3 T4 T5 code=32 high=1.8
V0 S0 0 {high*(floor(code/1)-2*floor(code/2))}
V1 S1 0 {high*(floor(code/2)-2*floor(code/4))}
V2 S2 0 {high*(floor(code/4)-2*floor(code/8))}
V3 S3 0 {high*(floor(code/8)-2*floor(code/16))}
V4 S4 0 {high*(floor(code/16)-2*floor(code/32))}
V5 S5 0 {high*(floor(code/32)-2*floor(code/64))}
X0 S0 T0 bench_pin
X1 S1 T1 bench_pin
X2 S2 T2 bench_pin
X3 S3 T3 bench_pin
X4 S4 T4 bench_pin
X5 S5 T5 bench_pin
.ends bench_code
