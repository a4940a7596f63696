* cockcrowref supply rejection at 1 kHz and over frequency, and the amplifier's input-referred supply sensitivity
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

.control
op
let reference = v(vref)
if reference < 0.3
  echo "operating point is off: vref $&reference V"
else
  ac lin 1 1k 1k
  let psrr_1k_db = -db(v(vref)/v(vdd))
  let amp_input_uv_per_v = 1e6*abs(v(xdut.tb)-v(xdut.ta))/abs(v(vdd))
  print psrr_1k_db amp_input_uv_per_v
  ac dec 50 10 30meg
  let psrr_db = -db(v(vref)/v(vdd))
  wrdata psrr_curve.dat psrr_db
end
.endc
.end
