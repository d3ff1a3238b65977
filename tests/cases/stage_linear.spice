* Stand-ins for the stage bench: I1 = 3 uA (1 + 0.3 (VDD - 1.2) + 0.004 (T - 27)),
* I2 = 4 uA, N = 1/2, so I_OUT = I1 - 2 uA; MD is 100 kohm, the stage takes
* 2.5 uA per volt of OUT and the output mirror gives four times its input
.subckt loop1 VDD VSS I1 NG
Vng NG VSS 0.3
Bi1 VDD I1 i = 3u * (1 + 0.3 * (v(VDD, VSS) - 1.2) + 0.004 * (temper - 27))
.ends loop1

.subckt loop2 VDD VSS I2 NG
Vng NG VSS 0.3
Bi2 VDD I2 i = 4u
.ends loop2

.subckt subtractor I2 OUT VSS SOUT
Vref I2 VSS 0.3
Fn OUT VSS Vref 0.5
Rd OUT SOUT 100k
.ends subtractor

.subckt temperature_stage VDD VSS OUT REF VCNL
Vcnl VCNL VSS 0.45
Bref VDD REF i = 2.5u * v(OUT, VSS)
.ends temperature_stage

.subckt output_mirror REF IREF VCNL VSS
Vdiode REF VSS 0.3
Fout IREF VSS Vdiode 4
.ends output_mirror
