* two stages of a MOS and a resistor load, three levels deep
.subckt nest_top VDD VSS IN OUT
Xfirst VDD VSS IN MID nest_stage
Xsecond VDD VSS MID OUT nest_stage  $ second stage
XCL OUT VSS cap_cmim w=10u
+ l=10u
.ends nest_top

.subckt nest_stage VDD VSS IN OUT
* STAGE
XM1 OUT IN VSS VSS sg13_hv_nmos w=2.5u l=0.45u ; semicolon comment
+ ng=2
XLOAD VDD OUT nest_load r=1meg
.ends nest_stage

.subckt nest_load A B r=1k
XR A B VSS rppd w=0.5u
+ l=10.2u  $ continued
+ m=1
.ends nest_load
