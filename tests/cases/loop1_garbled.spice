* Stand-in loop 1 with a garbled line
.subckt loop1 VDD VSS I1 NG
Vng NG VSS 0.3
XR VDD I1 VSS rppd w=0.5u l=
.ends loop1
