* Stand-in loop 1 for the loop 1 bench: I1 = (VDD - 0.3 V) / R, one rppd unit
.subckt loop1 VDD VSS I1 NG
Vng NG VSS 0.3
XR VDD I1 VSS rppd w=0.5u l=10u
.ends loop1
