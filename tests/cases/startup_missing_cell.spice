.subckt loop2 VDD VSS I2 NG
Vshape shape VSS dc 1 pwl(0 0 {ramp+3u} 0 {ramp+3u+1n} 1)
Gout VDD I2 shape VSS {(ilo+ihi)/2}
Vng NG VSS 0.4
Vdet VDD DET 0.1
Rdet DET VSS 1Meg
.ends loop2
