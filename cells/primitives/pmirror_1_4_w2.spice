.subckt pmirror_1_4_w2 IN OUT VDD
XMA IN IN VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XMB OUT IN VDD VDD sg13_lv_pmos w=8u l=1u ng=4
.ends pmirror_1_4_w2
