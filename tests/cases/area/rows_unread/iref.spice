* A resistor card of the SPICE primitive, which the rows script does not read
.subckt iref VDD VSS IREF
XM1 IREF IREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1
R1 VDD IREF 10k
.ends iref
