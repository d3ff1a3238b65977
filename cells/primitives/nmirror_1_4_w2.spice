.subckt nmirror_1_4_w2 IN OUT VSS
XMA IN IN VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMB OUT IN VSS VSS sg13_lv_nmos w=8u l=1u ng=4
.ends nmirror_1_4_w2
