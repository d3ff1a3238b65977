.subckt pmirror_1_4_w1 IN OUT VDD
XMA IN IN VDD VDD sg13_lv_pmos w=2u l=1u ng=2
XMB OUT IN VDD VDD sg13_lv_pmos w=8u l=1u ng=8
.ends pmirror_1_4_w1
