.subckt loop1 VDD VSS I1 NG
* Operating point 1 % below ilo, settling 3 us after the ramp
Vshape shape VSS dc 1 pwl(0 0 {ramp+3u} 0 {ramp+3u+1n} 1)
Gout VDD I1 shape VSS {0.99*ilo}
Vng NG VSS 0.4
Vdet VDD DET 0.1
Rdet DET VSS 1Meg
.ends loop1
