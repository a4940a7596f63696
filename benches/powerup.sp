* cockcrowref start-up after a 10 us supply ramp with EN tied high
.include $ROOT/benches/fixture.sp
.include $ROOT/ip/cockcrowref.spice

VSUP sup 0 PWL(0 0 0.5u 0 10.5u {vdd})
XSUP sup vdd bench_supply
VRAIL rail 0 {vdd}
XEN sup en bench_pin
XT5 sup t5 bench_pin
XT0 0 t0 bench_pin
XT1 0 t1 bench_pin
XT2 0 t2 bench_pin
XT3 0 t3 bench_pin
XT4 0 t4 bench_pin
XDUT vdd 0 en t0 t1 t2 t3 t4 t5 vref cockcrowref
XLOAD vref rail bench_load

.control
option method=gear reltol=1e-4
save v(vref) v(sup)
tran 10n 22.5u
wrdata powerup.dat v(vref) v(sup)
.endc
.end
