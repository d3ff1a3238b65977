* Stand-in iref without a solution with IREF below 0.5 V
.subckt iref VDD VSS IREF
Bout IREF VSS i = 10u * sqrt(v(IREF, VSS) - 0.5)
.ends iref
