.subckt nest_open A B
XR1 A B VSS rppd w=0.5u l=10u
