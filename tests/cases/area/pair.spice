* Area study case: a mirror pair and a two-unit string, one card continued
.subckt pair IN OUT VSS
XM1 IN IN VSS VSS sg13_lv_nmos w=2u l=1u ng=2
XM2 OUT IN VSS VSS sg13_lv_nmos
+ w=8u l=1u ng=8
XR1 IN R1 VSS rppd w=0.5u l=10u
XR2 R1 VSS VSS rppd w=0.5u l=10u
.ends pair
