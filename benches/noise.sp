* cockcrowref output noise density at 10 kHz and over frequency, after a one-resistor check that rppd makes 4kTR noise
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

* one rppd resistor alone, 100 kohm, probed by a current source with no DC value
* its transfer impedance is R, so onoise over inoise reads R back
IR 0 rnode dc 0 ac 1
XR rnode 0 0 rppd w=0.5u l=194u

* KLU gives wrong .noise results, so this deck goes back to the Sparse solver
.control
option sparse
op
let reference = v(vref)
if reference < 0.3
  echo "operating point is off: vref $&reference V"
else
  noise v(rnode) ir lin 1 10k 10k
  let resistance = onoise_spectrum/inoise_spectrum
  let rppd_4ktr_ratio = onoise_spectrum/sqrt(4*1.380649e-23*(273.15+$temp)*resistance)
  echo "rppd_4ktr_ratio = $&rppd_4ktr_ratio"
  noise v(vref) vsup lin 1 10k 10k
  let vn_10k_uv = 1e6*onoise_spectrum
  echo "vn_10k_uv = $&vn_10k_uv"

  * the sweep leaves its integrated noise as the current plot, so the spectrum is read from the plot before it
  noise v(vref) vsup dec 10 100 10meg
  setplot previous
  wrdata noise_curve.dat onoise_spectrum
end
.endc
.end
