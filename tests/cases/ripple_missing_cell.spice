* The resistor stand-in named apart, so the cell is missing
.subckt iref_renamed VDD VSS IREF
XR VDD bottom VSS rppd w=0.5u l=23u
Vsense bottom VSS 0
Fcopy IREF VSS Vsense 0.1
.ends iref_renamed
