.subckt rstring_50k A B T1 T2 VSS
XR1 A N1 VSS rppd w=1u l=19.075u
XR2 N1 N2 VSS rppd w=1u l=19.075u
XR3 N2 T1 VSS rppd w=1u l=19.075u
XR4 T1 N4 VSS rppd w=1u l=19.075u
XR5 N4 N5 VSS rppd w=1u l=19.075u
XR6 N5 T2 VSS rppd w=1u l=19.075u
XR7 T2 N7 VSS rppd w=1u l=19.075u
XR8 N7 N8 VSS rppd w=1u l=19.075u
XR9 N8 N9 VSS rppd w=1u l=19.075u
XR10 N9 B VSS rppd w=1u l=19.075u
.ends rstring_50k
