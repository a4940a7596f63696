* cockcrowref_buffer follower error at its settled point, fed by the core and loaded with 5 pF of mirror gates
.include $ROOT/benches/fixture.sp
.include $ROOT/ip/cockcrowref_enable.spice
.include $ROOT/ip/cockcrowref_amp.spice
.include $ROOT/ip/cockcrowref_core.spice
.include $ROOT/ip/cockcrowref_trim.spice
.include $ROOT/ip/cockcrowref_buffer.spice

VSUP sup 0 {vdd}
XSUP sup vdd bench_supply
VRAIL rail 0 {vdd}
XEN sup en bench_pin
XCODE t0 t1 t2 t3 t4 t5 bench_code code=32 high={vdd}

* the reference around the buffer: IN is VC through R3 and its copy, the tail's gate is MIRG from the master
Xenable vdd 0 en enb mirg ao vref cockcrowref_enable
Xamp vdd 0 ta tb ao enb cockcrowref_amp
Xcore vdd 0 ao mirg ta tb vc e2 enb cockcrowref_core
Xtrim e2 0 t0 t1 t2 t3 t4 t5 cockcrowref_trim

XDUT vdd 0 vc vref vref mirg en enb cockcrowref_buffer
XLOAD vref rail bench_load

* estimated wiring: the core's extracted wiring of VC (65 fF) and MIRG (98 fF), which its schematic
* leaves out, and about 25 fF of route to the buffer
XWVC vc 0 cparasitic c=90f
XWMIRG mirg 0 cparasitic c=125f
.nodeset v(ao)=0.9 v(mirg)={vdd-0.95} v(vc)=0.6 v(vref)=0.6

.control
set num_threads=1
option method=gear reltol=1e-4
op
let vc_mv = 1e3*v(vc)
* the reference off or stuck would leave VREF on VC with no error at all, so no figure is printed then
if vc_mv < 300
  echo "operating point is off: vc $&vc_mv mV"
else
  let error_mv = 1e3*(v(vref)-v(vc))
  let tail_vsd = v(xdut.st)-v(xdut.si)
  print error_mv vc_mv tail_vsd
end
.endc
.end
