* Stand-in iref: 10 uA (1 + 0.1 (VDD - 1.2 V) / V) (1 + 0.001 (T - 27) / C) into IREF,
* and 20 uA VDD / 1.2 V from VDD to VSS
.subckt iref VDD VSS IREF
Bout IREF VSS i = 10u * (1 + 0.1 * (v(VDD, VSS) - 1.2)) * (1 + 0.001 * (temper - 27))
Bsupply VDD VSS i = 20u * v(VDD, VSS) / 1.2
.ends iref
