* A width with a unit the rows script does not read
.subckt iref VDD VSS IREF
XM1 IREF IREF VSS VSS sg13_lv_nmos
+ w=2x l=2u ng=1
.ends iref
