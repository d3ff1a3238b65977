.subckt loop1 VDD VSS I1 NG
XM1 NG NG VSS VSS sg13_lv_nmos w=4u l=2u ng=1
XM2 PG NG S2 VSS sg13_lv_nmos w=32u l=2u ng=8
XMS1 DET PG VDD VDD sg13_lv_pmos w=1u l=10u ng=1
XR1A S2 R1A VSS rppd w=0.5u l=10u
XR1B R1A VSS VSS rppd w=0.5u l=10u
.ends loop1
