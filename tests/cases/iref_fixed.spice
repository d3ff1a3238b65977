* Stand-in iref: 10 uA into IREF and 20 uA from VDD to VSS, fixed
.subckt iref VDD VSS IREF
Iout IREF VSS 10u
Isupply VDD VSS 20u
.ends iref
