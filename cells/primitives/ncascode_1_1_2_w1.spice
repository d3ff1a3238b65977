.subckt ncascode_1_1_2_w1 IN OUT1 OUT2 VCAS VSS

* LOWER ROW
XMA XA IN VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XMB XB IN VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XMC XC IN VSS VSS sg13_lv_nmos w=2u l=1u ng=2

* CASCODE ROW
XMCA IN VCAS XA VSS sg13_lv_nmos w=1u l=0.5u ng=1
XMCB OUT1 VCAS XB VSS sg13_lv_nmos w=1u l=0.5u ng=1
XMCC OUT2 VCAS XC VSS sg13_lv_nmos w=2u l=0.5u ng=2
.ends ncascode_1_1_2_w1
