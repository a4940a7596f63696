XR1 A B VSS rppd w=0.5u l=10u
.ends nest_lost
