* Stand-in iref: 10 uA (1 - 0.5 (VDD - 1.2 V) / 1 V)
.subckt iref VDD VSS IREF
Bout IREF VSS i = 10u * (1 - 0.5 * (v(VDD, VSS) - 1.2))
.ends iref
