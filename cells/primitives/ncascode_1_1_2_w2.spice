.subckt ncascode_1_1_2_w2 IN OUT1 OUT2 VCAS VSS

* LOWER ROW
XMA XA IN VSS VSS sg13_lv_nmos w=8u l=1u ng=4
XMB XB IN VSS VSS sg13_lv_nmos w=8u l=1u ng=4
XMC XC IN VSS VSS sg13_lv_nmos w=16u l=1u ng=8

* CASCODE ROW
XMCA IN VCAS XA VSS sg13_lv_nmos w=8u l=0.5u ng=4
XMCB OUT1 VCAS XB VSS sg13_lv_nmos w=8u l=0.5u ng=4
XMCC OUT2 VCAS XC VSS sg13_lv_nmos w=16u l=0.5u ng=8
.ends ncascode_1_1_2_w2
