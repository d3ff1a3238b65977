* Stand-ins for the subtractor bench whose slopes cancel: I1 = 3 uA (1 + 0.3 (VDD - 1.2)),
* I2 = 4 uA (1 + 0.45 (VDD - 1.2)), N = 1/2, so N dI2/dVDD = dI1/dVDD
.subckt loop1 VDD VSS I1 NG
Vng NG VSS 0.3
Bi1 VDD I1 i = 3u * (1 + 0.3 * (v(VDD, VSS) - 1.2))
.ends loop1

.subckt loop2 VDD VSS I2 NG
Vng NG VSS 0.3
Bi2 VDD I2 i = 4u * (1 + 0.45 * (v(VDD, VSS) - 1.2))
.ends loop2

.subckt subtractor I2 OUT VSS SOUT
Vref I2 VSS 0.3
Fn OUT VSS Vref 0.5
Vdiode OUT SOUT 0.3
.ends subtractor
