* Stand-in iref: 10 uA (1 + 2 x - 10 x^2) with x = VDD - 1.2 V, highest at 1.3 V
.subckt iref VDD VSS IREF
Bout IREF VSS i = 10u * (1 + 2 * (v(VDD, VSS) - 1.2) - 10 * (v(VDD, VSS) - 1.2) * (v(VDD, VSS) - 1.2))
.ends iref
