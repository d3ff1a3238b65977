.subckt pmirror_1_4_w1 IN OUT VDD
XMA IN IN VDD VDD sg13_lv_pmos w=1u l=1u ng=1
XMB OUT IN VDD VDD sg13_lv_pmos w=4u l=1u ng=4
.ends pmirror_1_4_w1
