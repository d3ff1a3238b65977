.subckt rstring_20k A B VSS
XR1 A N1 VSS rppd w=0.5u l=9.46u
XR2 N1 N2 VSS rppd w=0.5u l=9.46u
XR3 N2 N3 VSS rppd w=0.5u l=9.46u
XR4 N3 N4 VSS rppd w=0.5u l=9.46u
XR5 N4 B VSS rppd w=0.5u l=9.46u
.ends rstring_20k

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
XR10 N9 N10 VSS rppd w=1u l=19.075u
XR11 N10 B VSS rppd w=1u l=19.075u
.ends rstring_50k
