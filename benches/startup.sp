* cockcrowref start-up after enable, first from a settled power-down, then after gaps of 1 and 10 us
.include $ROOT/benches/fixture.sp
.include $ROOT/ip/cockcrowref.spice

VSUP sup 0 {vdd}
XSUP sup vdd bench_supply
VRAIL rail 0 {vdd}
VEN ens 0 PWL(0 0 1u 0 1.001u {vdd} 6u {vdd} 6.001u 0 7u 0 7.001u {vdd} 12u {vdd} 12.001u 0 22u 0 22.001u {vdd})
XEN ens en bench_pin
XCODE t0 t1 t2 t3 t4 t5 bench_code code=32 high={vdd}
XDUT vdd 0 en t0 t1 t2 t3 t4 t5 vref cockcrowref
XLOAD vref rail bench_load

* 10 ns steps at reltol 1e-3: at slow_cold (extracted core, nominal) the settle time moved by 0.4 ns against reltol 1e-4
* and the run took a fifth less time; 20 ns steps moved it 12 ns late, 50 ns steps 90 ns late
.control
option method=gear reltol=1e-3
save v(vref) i(vsup) v(en) v(xdut.enb) i(vrail)
tran 10n 27u
wrdata startup.dat v(vref) i(vsup) v(en) v(xdut.enb) i(vrail)
.endc
.end
