* Stand-in iref without a solution above VDD = 1.25 V
.subckt iref VDD VSS IREF
Bout IREF VSS i = 10u * sqrt(1.25 - v(VDD, VSS))
.ends iref
