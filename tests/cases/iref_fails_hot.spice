* Stand-in iref without a solution above 60 C
.subckt iref VDD VSS IREF
Bout IREF VSS i = 10u * sqrt((60 - temper) / 33)
.ends iref
