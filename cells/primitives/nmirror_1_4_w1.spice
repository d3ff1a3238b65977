.subckt nmirror_1_4_w1 IN OUT VSS
XMA IN IN VSS VSS sg13_lv_nmos w=2u l=1u ng=2
XMB OUT IN VSS VSS sg13_lv_nmos w=8u l=1u ng=8
.ends nmirror_1_4_w1
