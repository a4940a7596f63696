* cockcrowref start-up after enable at one trim code, from a settled power-down, one enable only
.include $ROOT/benches/fixture.sp
.include $ROOT/ip/cockcrowref.spice

VSUP sup 0 {vdd}
XSUP sup vdd bench_supply
VRAIL rail 0 {vdd}
VEN ens 0 PWL(0 0 1u 0 1.001u {vdd})
XEN ens en bench_pin
XCODE t0 t1 t2 t3 t4 t5 bench_code code={code} high={vdd}
XDUT vdd 0 en t0 t1 t2 t3 t4 t5 vref cockcrowref
XLOAD vref rail bench_load

* the step and tolerance of the mid-code start-up bench
.control
option method=gear reltol=1e-3
save v(vref) i(vsup) v(en) v(xdut.enb) i(vrail)
tran 10n 6u
wrdata startup.dat v(vref) i(vsup) v(en) v(xdut.enb) i(vrail)
.endc
.end
