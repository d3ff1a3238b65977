.subckt loop1 VDD VSS I1 NG
Vshape shape VSS dc 1 pwl(0 0 {ramp+3u} 0 {ramp+3u+1n
Gout VDD I1 shape VSS {(ilo+ihi)/2}
Vng NG VSS 0.4 0.4 x
Vdet VDD DET 0.1
.ends
