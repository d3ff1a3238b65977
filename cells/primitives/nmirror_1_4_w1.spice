.subckt nmirror_1_4_w1 IN OUT VSS
XMA IN IN VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XMB OUT IN VSS VSS sg13_lv_nmos w=4u l=1u ng=4
.ends nmirror_1_4_w1
