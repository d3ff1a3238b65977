.subckt rstring_20k A B VSS
XR1 A N1 VSS rppd w=0.5u l=9.46u
XR2 N1 N2 VSS rppd w=0.5u l=9.46u
XR3 N2 N3 VSS rppd w=0.5u l=9.46u
XR4 N3 B VSS rppd w=0.5u l=9.46u
.ends rstring_20k
