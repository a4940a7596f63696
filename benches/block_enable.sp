* cockcrowref_enable ENB fall after EN rises through 1 kohm with a 1 ns edge, every ENB gate of the reference on it
.include $ROOT/benches/fixture.sp
.include $ROOT/ip/cockcrowref_enable.spice
.include $ROOT/ip/cockcrowref_amp.spice
.include $ROOT/ip/cockcrowref_core.spice
.include $ROOT/ip/cockcrowref_trim.spice
.include $ROOT/ip/cockcrowref_buffer.spice

VSUP sup 0 {vdd}
XSUP sup vdd bench_supply
VRAIL rail 0 {vdd}
VEN ens 0 PWL(0 0 20n 0 21n {vdd})
XEN ens en bench_pin
XCODE t0 t1 t2 t3 t4 t5 bench_code code=32 high={vdd}

XDUT vdd 0 en enb mirg ao vref cockcrowref_enable

* the reference on the enable's outputs: the amplifier's tail gate and resets, the core's and the
* buffer's resets on ENB, the master on MIRG, the amplifier on AO, the buffer and its load on VREF
Xamp vdd 0 ta tb ao enb cockcrowref_amp
Xcore vdd 0 ao mirg ta tb vc e2 enb cockcrowref_core
Xtrim e2 0 t0 t1 t2 t3 t4 t5 cockcrowref_trim
Xbuffer vdd 0 vc vref vref mirg en enb cockcrowref_buffer
XLOAD vref rail bench_load

* estimated wiring: each net's extracted wiring inside the other blocks, which their schematics leave
* out (ENB 47 fF, MIRG 106 fF, AO 129 fF), and about 25 fF of route between the blocks
XWENB enb 0 cparasitic c=75f
XWMIRG mirg 0 cparasitic c=130f
XWAO ao 0 cparasitic c=155f

.control
set num_threads=1
option method=gear reltol=1e-4
save v(sup) v(ens) v(enb)
tran 10p 60n
let half = 0.5*v(sup)[0]
let tenth = 0.1*v(sup)[0]
meas tran edge when v(ens)=half rise=1
meas tran low when v(enb)=tenth fall=1
let enb_fall_ns = 1e9*(low-edge)
print enb_fall_ns
.endc
.end
