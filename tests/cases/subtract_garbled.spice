* Stand-ins for the subtractor bench with a garbled line in the subtractor
.subckt loop1 VDD VSS I1 NG
Vng NG VSS 0.3
Bi1 VDD I1 i = 3u
.ends loop1

.subckt loop2 VDD VSS I2 NG
Vng NG VSS 0.3
Bi2 VDD I2 i = 4u
.ends loop2

.subckt subtractor I2 OUT VSS SOUT
Vref I2 VSS 0.3
Fn OUT VSS Vref
Vdiode OUT SOUT 0.3
.ends subtractor
