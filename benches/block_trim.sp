* cockcrowref_trim resistance at mid-code and the LSB step, two copies each fed through the fixed part of R0
.include $ROOT/benches/fixture.sp
.include $ROOT/ip/cockcrowref_trim.spice

* Q2 emitters near VP, then R0's fixed part, as in the core
VEQ2 eq2 0 0.094
XR0MID eq2 feed_mid 0 rppd w=1u l=643.91u
VMID feed_mid top_mid 0
XR0NEXT eq2 feed_next 0 rppd w=1u l=643.91u
VNEXT feed_next top_next 0

XCODEMID m0 m1 m2 m3 m4 m5 bench_code code=32 high={vdd}
XCODENEXT n0 n1 n2 n3 n4 n5 bench_code code=33 high={vdd}
XMID top_mid 0 m0 m1 m2 m3 m4 m5 cockcrowref_trim
XNEXT top_next 0 n0 n1 n2 n3 n4 n5 cockcrowref_trim

.control
set num_threads=1
op
let r_mid = v(top_mid)/i(vmid)
let r_next = v(top_next)/i(vnext)
let r_mid_kohm = r_mid/1e3
let lsb_ohm = r_mid - r_next
let lsb_pct = 100*lsb_ohm/r_mid
print r_mid_kohm lsb_ohm lsb_pct
.endc
.end
