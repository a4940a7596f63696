* cockcrowref supply current in power-down, after a burst
.include $ROOT/benches/fixture.sp
.include $ROOT/ip/cockcrowref.spice

VSUP sup 0 {vdd}
XSUP sup vdd bench_supply
VRAIL rail 0 {vdd}
VEN ens 0 PWL(0 0 1u 0 1.001u {vdd} 4u {vdd} 4.001u 0)
XEN ens en bench_pin
XCODE t0 t1 t2 t3 t4 t5 bench_code code=32 high={vdd}
XDUT vdd 0 en t0 t1 t2 t3 t4 t5 vref cockcrowref
XLOAD vref rail bench_load

* 10 ns steps at reltol 1e-3: at slow_cold (extracted core, nominal) the settle time moved by 0.4 ns against reltol 1e-4
* and the run took a fifth less time; 20 ns steps moved it 12 ns late, 50 ns steps 90 ns late
.control
option method=gear reltol=1e-3
save i(vsup) v(vref)
tran 10n 12u
wrdata powerdown.dat i(vsup)
let vref_off_mv = 1e3*v(vref)[length(v(vref))-1]
print vref_off_mv
.endc
.end
