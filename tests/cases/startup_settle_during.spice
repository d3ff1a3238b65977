.subckt loop1 VDD VSS I1 NG
* Full current once VDD passes 0.7 V, during the ramp
Bout VDD I1 I = {(ilo+ihi)/2} * min(1, max(0, (v(VDD) - 0.6) / 0.1))
Vng NG VSS 0.4
Vdet VDD DET 0.1
Rdet DET VSS 1Meg
.ends loop1
