* Stand-in file without the iref cell
.subckt loop1 VDD VSS I1 NG
Vng NG VSS 0.3
Bi1 VDD I1 i = 3u
.ends loop1
