* The reference block, candidate sizes of the compact block: two loops, the
* subtractor, the temperature stage and the output mirror
.include loop1.spice
.include loop2.spice
.include subtractor.spice
.include temperature_stage.spice
.include output_mirror.spice

.subckt iref VDD VSS IREF
Xloop1 VDD VSS OUT NG1 loop1
Xloop2 VDD VSS I2 NG2 loop2
Xsubtractor I2 OUT VSS VSS subtractor
Xstage VDD VSS OUT REF VCNL temperature_stage
Xoutput REF IREF VCNL VSS output_mirror
.ends iref
