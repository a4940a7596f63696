* cockcrowref recovery from a 2 us supply dip to 1.2 V, enabled at mid-code
.include $ROOT/benches/fixture.sp
.include $ROOT/ip/cockcrowref.spice

VSUP sup 0 PWL(0 {vdd} 1u {vdd} 1.1u 1.2 3.1u 1.2 3.2u {vdd})
XSUP sup vdd bench_supply
VRAIL rail 0 {vdd}
* EN is tied to the supply source through its pin, so it dips with VDD
XEN sup en bench_pin
XCODE t0 t1 t2 t3 t4 t5 bench_code code=32 high={vdd}
XDUT vdd 0 en t0 t1 t2 t3 t4 t5 vref cockcrowref
XLOAD vref rail bench_load
.nodeset v(xdut.ao)=0.9 v(xdut.mirg)={vdd-0.95} v(xdut.vc)=0.6 v(vref)=0.6

* 10 ns steps at reltol 1e-3, as in the startup deck: against 5 ns steps at reltol 1e-4 on the slowest sample of
* each corner (extracted core, amplifier and trim) the settle time moved by at most 9 ns and the overshoot by 1.1 mV
* the transient starts from its own operating point, and figures.py refuses a VREF outside the live band before the dip
.control
option method=gear reltol=1e-3
save v(vref) v(sup)
tran 10n 8.2u
wrdata dip.dat v(vref) v(sup)
.endc
.end
