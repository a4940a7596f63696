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

* reltol 1e-3 as in the startup deck; only the mean supply current over 8 to 12 us is read
.control
option method=gear reltol=1e-3
save i(vsup) v(vref)
tran 10n 12u
wrdata powerdown.dat i(vsup)
let vref_off_mv = 1e3*v(vref)[length(v(vref))-1]
print vref_off_mv
.endc
.end
