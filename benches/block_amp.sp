* cockcrowref_amp input offset from the built-in width ratio, taps fed from dividers like the core's
.include $ROOT/benches/fixture.sp
.include $ROOT/ip/cockcrowref_amp.spice

VSUP sup 0 {vdd}
XSUP sup vdd bench_supply

* diode nodes A and B at A's level at typical, each divided to its tap as in the core
VA a 0 0.611
VB b 0 0.611
XR1A a ta 0 rppd w=1u l=1186.15u
XR1B ta 0 0 rppd w=1u l=1999.51u
XR2A b tb 0 rppd w=1u l=1186.15u
XR2B tb 0 0 rppd w=1u l=1999.51u

* enabled: ENB low through the enable inverter's pull-down
VENB enb_source 0 0
XENB enb_source enb bench_pin

* next stage: the core's degenerated driver
XMD vdd out sd 0 sg13_hv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
XRDEG sd 0 0 rppd w=0.5u l=67.9u

XDUT vdd 0 ta tb out enb cockcrowref_amp

.control
set num_threads=1
option method=gear reltol=1e-4
dc VB 0.56 0.70 0.0001
let input = v(tb) - v(ta)
let balance = v(out) - v(xdut.d)
meas dc vb_balance when balance=0 fall=1
meas dc offset_v find input when balance=0 fall=1
meas dc out_low find v(out) at={vb_balance+0.0004}
meas dc out_high find v(out) at={vb_balance-0.0004}
meas dc input_low find input at={vb_balance+0.0004}
meas dc input_high find input at={vb_balance-0.0004}
let offset_mv = 1e3*offset_v
let gain_db = db((out_high-out_low)/(input_low-input_high))
print offset_mv gain_db
.endc
.end
