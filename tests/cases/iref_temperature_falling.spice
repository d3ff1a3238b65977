* Stand-in iref: 10 uA (1 - 0.002 (T - 27) / C)
.subckt iref VDD VSS IREF
Bout IREF VSS i = 10u * (1 - 0.002 * (temper - 27))
.ends iref
