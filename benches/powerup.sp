* cockcrowref start-up after a 10 us supply ramp with EN following the supply, then a power-down and a second enable
.include $ROOT/benches/fixture.sp
.include $ROOT/ip/cockcrowref.spice

VSUP sup 0 PWL(0 0 0.5u 0 10.5u {vdd})
XSUP sup vdd bench_supply
VRAIL rail 0 {vdd}
VEN ens 0 PWL(0 0 0.5u 0 10.5u {vdd} 15.5u {vdd} 15.501u 0 17.5u 0 17.501u {vdd})
XEN ens en bench_pin
XT5 sup t5 bench_pin
XT0 0 t0 bench_pin
XT1 0 t1 bench_pin
XT2 0 t2 bench_pin
XT3 0 t3 bench_pin
XT4 0 t4 bench_pin
XDUT vdd 0 en t0 t1 t2 t3 t4 t5 vref cockcrowref
XLOAD vref rail bench_load

* 10 ns steps at reltol 1e-3: at slow_cold (extracted core, nominal) the settle time moved by 0.4 ns against reltol 1e-4
* and the run took a fifth less time; 20 ns steps moved it 12 ns late, 50 ns steps 90 ns late
.control
option method=gear reltol=1e-3
save v(vref) v(sup) v(en)
tran 10n 23u
wrdata powerup.dat v(vref) v(sup) v(en)
.endc
.end
