* Stand-in iref: 10 uA V(IREF) / 1 V into IREF
.subckt iref VDD VSS IREF
Bout IREF VSS i = 10u * v(IREF, VSS)
.ends iref
