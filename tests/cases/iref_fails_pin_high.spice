* Stand-in iref without a solution with IREF above 1 V
.subckt iref VDD VSS IREF
Bout IREF VSS i = 10u * sqrt(1.0 - v(IREF, VSS))
.ends iref
