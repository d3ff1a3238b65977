* Loop 1 of the reference, candidate sizes of the compact block: beta
* multiplier with its start-up
.subckt loop1 VDD VSS I1 NG

* PMOS MIRROR: DIODE, LOOP SIDE, COPY OF I1
XM4 PG PG VDD VDD sg13_lv_pmos w=8u l=2u ng=4
XM3 NG PG VDD VDD sg13_lv_pmos w=8u l=2u ng=4
XM5 I1 PG VDD VDD sg13_lv_pmos w=8u l=2u ng=4

* NMOS PAIR, K1 = 8
XM1 NG NG VSS VSS sg13_lv_nmos w=7u l=2u ng=1
XM2 PG NG S2 VSS sg13_lv_nmos w=56u l=2u ng=8

* R1: SIX RPPD UNITS OF 0.5 x 9.75 UM
XR1A S2 R1A VSS rppd w=0.5u l=9.75u
XR1B R1A R1B VSS rppd w=0.5u l=9.75u
XR1C R1B R1C VSS rppd w=0.5u l=9.75u
XR1D R1C R1D VSS rppd w=0.5u l=9.75u
XR1E R1D R1E VSS rppd w=0.5u l=9.75u
XR1F R1E VSS VSS rppd w=0.5u l=9.75u

* START-UP: DETECTOR 1.2 TIMES M4, PULL-DOWN 1/11.7 OF M1, INJECTOR INTO NG
* The detector is wider than a copy needs, so that it wins by 4 at the
* running state with its pull-down at a short length. Once the loop runs it
* sits in triode and carries the pull-down's current only.
XMS1 DET PG VDD VDD sg13_lv_pmos w=2.4u l=0.5u ng=1
XMS2 DET NG VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1
XMS3 NG DET VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1

* Holds DET low while the supply ramps, against the injector's gate
XMC VSS DET VSS VSS sg13_lv_nmos w=2u l=1u ng=1
.ends loop1
