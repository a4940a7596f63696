.subckt nest_bad A B
XR1 A B VSS rppd w=0.5u l=10u
XR2 A B VSS rppd w=0.5u junk l=10u
.ends nest_bad
