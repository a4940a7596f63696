* cockcrowref anti-windup limiter: its current and its share of VREF in the settled state at -20 and 85 C
.include $ROOT/benches/fixture.sp
.include $ROOT/ip/cockcrowref.spice

VSUP sup 0 {vdd}
XSUP sup vdd bench_supply
VRAIL rail 0 {vdd}
XEN sup en bench_pin
XCODE t0 t1 t2 t3 t4 t5 bench_code code=32 high={vdd}
XDUT vdd 0 en t0 t1 t2 t3 t4 t5 vref cockcrowref
XLOAD vref rail bench_load
.nodeset v(xdut.ao)=0.9 v(xdut.mirg)={vdd-0.95} v(xdut.vc)=0.6 v(vref)=0.6

* the limiter's drain current is the kit model's own operating-point output, read where the enable block is a
* schematic; its share of VREF is the output with the limiter against the output with its width set 1000 times
* smaller, which leaves the circuit and its mismatch draw as they are; both are read at -20 and at 85 C
.control
option temp=-20
op
let current = 1e9*@n.xdut.xenable.xmaw.nsg13_hv_nmos[ids]
option temp=85
op
let current = 1e9*@n.xdut.xenable.xmaw.nsg13_hv_nmos[ids]
alter @n.xdut.xenable.xmaw.nsg13_hv_nmos[w] = 4e-9
op
option temp=-20
op
let limiter_m20_na = op1.current
let limiter_85_na = op2.current
let share_m20_uv = 1e6*abs(op1.v(vref) - op4.v(vref))
let share_85_uv = 1e6*abs(op2.v(vref) - op3.v(vref))
let low = op1.v(vref)
let high = op2.v(vref)
if low < 0.3 or high < 0.3
  echo "operating point is off: vref $&low V at -20 C, $&high V at 85 C"
else
  print limiter_m20_na limiter_85_na share_m20_uv share_85_uv
end
.endc
.end
