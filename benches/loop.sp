* cockcrowref loop gains by the two-injection method, core loop at AO and buffer loop at its feedback input
* both probes carry no DC, so the operating point is that of the closed loops
.include $ROOT/benches/fixture.sp

VSUP sup 0 {vdd}
XSUP sup vdd bench_supply
VRAIL rail 0 {vdd}
XEN sup en bench_pin
XCODE t0 t1 t2 t3 t4 t5 bench_code code=32 high={vdd}
Xenable vdd 0 en enb mirg aoc vref cockcrowref_enable
Xamp vdd 0 ta tb aoa enb cockcrowref_amp
VCORE aoc aoa dc 0 ac 0
ICORE 0 aoa dc 0 ac 0
Xcore vdd 0 aoc mirg ta tb vc e2 enb cockcrowref_core
Xtrim e2 0 t0 t1 t2 t3 t4 t5 cockcrowref_trim
Xbuffer vdd 0 vc vref fb mirg en enb cockcrowref_buffer
VBUF fb vref dc 0 ac 0
IBUF 0 vref dc 0 ac 0
XLOAD vref rail bench_load
.nodeset v(aoa)=0.9 v(aoc)=0.9 v(mirg)={vdd-0.95} v(vc)=0.6 v(vref)=0.6

.control
op
let reference = v(vref)
if reference < 0.3
  echo "operating point is off: vref $&reference V"
else
  alter vcore acmag=1
  ac dec 20 1k 100meg
  let a = v(aoc)
  let b = -i(vcore)
  alter vcore acmag=0
  alter icore acmag=1
  ac dec 20 1k 100meg
  let c = v(aoc)
  let d = -i(vcore)
  alter icore acmag=0
  alter vbuf acmag=1
  ac dec 20 1k 100meg
  let e = v(fb)
  let f = -i(vbuf)
  alter vbuf acmag=0
  alter ibuf acmag=1
  ac dec 20 1k 100meg
  let g = v(fb)
  let h = -i(vbuf)
  let core = 1/(ac1.a + ac2.d + 2*(ac1.a*ac2.d - ac1.b*ac2.c)) - 1
  let buffer = 1/(ac3.e + ac4.h + 2*(ac3.e*ac4.h - ac3.f*ac4.g)) - 1
  wrdata loop_core.dat core
  wrdata loop_buffer.dat buffer
end
.endc
.end
