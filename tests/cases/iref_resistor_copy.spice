* Stand-in iref: one rppd unit across the supply, its current copied into IREF
.subckt iref VDD VSS IREF
Vsense VDD top 0
XR top VSS VSS rppd w=0.5u l=230u
Fcopy IREF VSS Vsense 1
.ends iref
