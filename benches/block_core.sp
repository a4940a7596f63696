* cockcrowref_core VC where TA equals TB, with AO swept through a resistor and the trim at mid-code
.include $ROOT/benches/fixture.sp
.include $ROOT/ip/cockcrowref_core.spice
.include $ROOT/ip/cockcrowref_amp.spice
.include $ROOT/ip/cockcrowref_trim.spice

VSUP sup 0 {vdd}
XSUP sup vdd bench_supply

* enabled: ENB low through the enable inverter's pull-down
VENB enb_source 0 0
XENB enb_source enb bench_pin

* AO from a swept source through 1 kohm, in place of the amplifier's output
VAO ao_source 0 0.8
XAO ao_source ao bench_pin

XDUT vdd 0 ao mirg ta tb vc e2 enb cockcrowref_core

* next stages: the amplifier's pair on the taps, its output left open, and the trim at mid-code
XAMP vdd 0 ta tb amp_out enb cockcrowref_amp
XCODE t0 t1 t2 t3 t4 t5 bench_code code=32 high={vdd}
XTRIM e2 0 t0 t1 t2 t3 t4 t5 cockcrowref_trim

.control
set num_threads=1
option method=gear reltol=1e-4
dc VAO 1.1 0.4 -0.004
let error = v(ta) - v(tb)
meas dc ao_balance when error=0 cross=1
meas dc vc_balance find v(vc) when error=0 cross=1
meas dc mirg_balance find v(mirg) when error=0 cross=1
let vc_mv = 1e3*vc_balance
print vc_mv ao_balance mirg_balance
.endc
.end
