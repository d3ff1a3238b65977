* The resistor stand-in with an unclosed brace in its copy's gain
.subckt iref VDD VSS IREF
XR VDD bottom VSS rppd w=0.5u l=23u
Vsense bottom VSS 0
Fcopy IREF VSS Vsense {0.1
.ends iref
