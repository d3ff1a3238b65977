.subckt loop1 VDD VSS I1 NG
* Settles 3 us after the ramp at 0.5 % above the operating point
Vshape shape VSS dc 1 pwl(0 0 {ramp+3u} 0 {ramp+3u+1n} 1.005)
Gout VDD I1 shape VSS {(ilo+ihi)/2}
Vng NG VSS 0.4
Vdet VDD DET 0.1
Rdet DET VSS 1Meg
.ends loop1
