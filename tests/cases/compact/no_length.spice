.subckt loop1 VDD VSS I1 NG
XM1 NG NG VSS VSS sg13_lv_nmos w=4u ng=1
.ends loop1
