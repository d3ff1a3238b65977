* Stand-in iref: 10 uA (1 - 1e-5 (T - 40)^2 / C^2), highest at 40 C
.subckt iref VDD VSS IREF
Bout IREF VSS i = 10u * (1 - 1e-5 * (temper - 40) * (temper - 40))
.ends iref
