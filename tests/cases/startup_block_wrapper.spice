.subckt iref VDD VSS IREF
* A loop stand-in's output current, drawn from the pin
Xcore VDD VSS I1 NG loop1
Vsense I1 VSS 0
Fpin IREF VSS Vsense 1
.ends iref
