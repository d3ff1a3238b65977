.subckt nmirror_1_4_w1 IN OUT VSS
XMA IN IN VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XMB1 OUT IN VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XMB2 OUT IN VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XMB3 OUT IN VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XMB4 OUT IN VSS VSS sg13_lv_nmos w=1u l=1u ng=1
.ends nmirror_1_4_w1

.subckt nmirror_1_4_w2 IN OUT VSS
XMA IN IN VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMB1 OUT IN VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMB2 OUT IN VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMB3 OUT IN VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMB4 OUT IN VSS VSS sg13_lv_nmos w=2u l=1u ng=1
.ends nmirror_1_4_w2

.subckt ncascode_1_1_2_w1 IN OUT1 OUT2 VCAS VSS
XMA XA IN VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XMB XB IN VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XMC1 XC IN VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XMC2 XC IN VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XMCA IN VCAS XA VSS sg13_lv_nmos w=1u l=0.5u ng=1
XMCB OUT1 VCAS XB VSS sg13_lv_nmos w=1u l=0.5u ng=1
XMCC1 OUT2 VCAS XC VSS sg13_lv_nmos w=1u l=0.5u ng=1
XMCC2 OUT2 VCAS XC VSS sg13_lv_nmos w=1u l=0.5u ng=1
.ends ncascode_1_1_2_w1

.subckt ncascode_1_1_2_w2 IN OUT1 OUT2 VCAS VSS
XMA XA IN VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMB XB IN VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMC1 XC IN VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMC2 XC IN VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMCA IN VCAS XA VSS sg13_lv_nmos w=2u l=0.5u ng=1
XMCB OUT1 VCAS XB VSS sg13_lv_nmos w=2u l=0.5u ng=1
XMCC1 OUT2 VCAS XC VSS sg13_lv_nmos w=2u l=0.5u ng=1
XMCC2 OUT2 VCAS XC VSS sg13_lv_nmos w=2u l=0.5u ng=1
.ends ncascode_1_1_2_w2

.subckt pmirror_1_4_w1 IN OUT VDD
XMA IN IN VDD VDD sg13_lv_pmos w=1u l=1u ng=1
XMB1 OUT IN VDD VDD sg13_lv_pmos w=1u l=1u ng=1
XMB2 OUT IN VDD VDD sg13_lv_pmos w=1u l=1u ng=1
XMB3 OUT IN VDD VDD sg13_lv_pmos w=1u l=1u ng=1
XMB4 OUT IN VDD VDD sg13_lv_pmos w=1u l=1u ng=1
.ends pmirror_1_4_w1

.subckt pmirror_1_4_w2 IN OUT VDD
XMA IN IN VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XMB1 OUT IN VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XMB2 OUT IN VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XMB3 OUT IN VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XMB4 OUT IN VDD VDD sg13_lv_pmos w=2u l=1u ng=1
.ends pmirror_1_4_w2
