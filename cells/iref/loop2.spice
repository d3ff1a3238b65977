* Loop 2 of the reference, candidate sizes of the compact block: beta
* multiplier with its start-up
.subckt loop2 VDD VSS I2 NG

* PMOS MIRROR: DIODE, LOOP SIDE, COPY OF I2
XM4 PG PG VDD VDD sg13_lv_pmos w=8u l=2u ng=4
XM3 NG PG VDD VDD sg13_lv_pmos w=8u l=2u ng=4
XM5 I2 PG VDD VDD sg13_lv_pmos w=8u l=2u ng=4

* NMOS PAIR, K2 = 3
XM1 NG NG VSS VSS sg13_lv_nmos w=8u l=1u ng=2
XM2 PG NG S2 VSS sg13_lv_nmos w=24u l=1u ng=6

* R2: TWO RPPD UNITS OF 0.5 x 12.965 UM
XR2A S2 R2A VSS rppd w=0.5u l=12.965u
XR2B R2A VSS VSS rppd w=0.5u l=12.965u

* START-UP: DETECTOR 1.2 TIMES M4, PULL-DOWN 1/26.7 OF M1, INJECTOR INTO NG
XMS1 DET PG VDD VDD sg13_lv_pmos w=2.4u l=0.5u ng=1
XMS2 DET NG VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1
XMS3 NG DET VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1

* Holds DET low while the supply ramps, against the injector's gate
XMC VSS DET VSS VSS sg13_lv_nmos w=2u l=1u ng=1
.ends loop2
