* Stand-in iref: 10 uA (1 + c (T - 27)), c = 0.01 / V / C (VDD - 1.0 V)
.subckt iref VDD VSS IREF
Bout IREF VSS i = 10u * (1 + 0.01 * (v(VDD, VSS) - 1.0) * (temper - 27))
.ends iref
