.subckt loop1 VDD VSS I1 NG
* 5 % below from 1 to 2 us after the ramp, 5 % above from 4 to 5 us
Vshape shape VSS dc 1 pwl(0 0 {ramp} 0 {ramp+1n} 1 {ramp+1u} 1 {ramp+1u+1n} 0.95 {ramp+2u} 0.95
+ {ramp+2u+1n} 1 {ramp+4u} 1 {ramp+4u+1n} 1.05 {ramp+5u} 1.05 {ramp+5u+1n} 1)
Gout VDD I1 shape VSS {(ilo+ihi)/2}
Vng NG VSS 0.4
Vdet VDD DET 0.1
Rdet DET VSS 1Meg
.ends loop1
