* Stand-in iref: 10 uA (1 + s (VDD - 1.2 V)), s = 0.02 / V + 0.0002 / V / C (T - 27 C)
.subckt iref VDD VSS IREF
Bout IREF VSS i = 10u * (1 + (0.02 + 0.0002 * (temper - 27)) * (v(VDD, VSS) - 1.2))
.ends iref
