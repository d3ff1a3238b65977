.subckt loop1 VDD VSS I1 NG
* Zero at the operating point and through the transient
Gout VDD I1 VDD VSS 0
Vng NG VSS 0.4
Vdet DET VSS 0
.ends loop1
