* cockcrowref output noise density at 10 kHz, with a one-resistor check that rppd is noisy
.include $ROOT/benches/fixture.sp
.include $ROOT/ip/cockcrowref.spice

VSUP sup 0 dc {vdd} ac 1
XSUP sup vdd bench_supply
VRAIL rail 0 {vdd}
XEN sup en bench_pin
XCODE t0 t1 t2 t3 t4 t5 bench_code code=32 high={vdd}
XDUT vdd 0 en t0 t1 t2 t3 t4 t5 vref cockcrowref
XLOAD vref rail bench_load
.nodeset v(xdut.ao)=0.9 v(xdut.mirg)={vdd-0.95} v(xdut.vc)=0.6 v(vref)=0.6

* two rppd resistors alone, 100 kohm each
* the divider is read at 1 V, then noise runs at 0 V so no flicker noise adds
VR rsource 0 dc 1 ac 1
XR rsource rnode 0 rppd w=0.5u l=194u
XRL rnode 0 0 rppd w=0.5u l=194u

.control
op
let reference = v(vref)
let resistance = 1/abs(i(vr))/2
set parallel = "$&resistance"
if reference < 0.3
  echo "operating point is off: vref $&reference V"
else
  alter vr dc=0
  noise v(rnode) vr lin 1 10k 10k
  let rppd_4ktr_ratio = onoise_spectrum/sqrt(4*1.380649e-23*(273.15+$temp)*$parallel/2)
  echo "rppd_4ktr_ratio = $&rppd_4ktr_ratio"
  noise v(vref) vsup lin 1 10k 10k
  let vn_10k_uv = 1e6*onoise_spectrum
  echo "vn_10k_uv = $&vn_10k_uv"
end
.endc
.end
