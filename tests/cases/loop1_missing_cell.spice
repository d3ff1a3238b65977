* Stand-in file without the loop 1 cell
.subckt loop2 VDD VSS I2 NG
Vng NG VSS 0.3
XR VDD I2 VSS rppd w=0.5u l=10u
.ends loop2
