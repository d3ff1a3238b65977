.subckt loop1 VDD VSS I1 NG
* Full current from the start, with no injector
Iout VDD I1 {(ilo+ihi)/2}
Vng NG VSS 0.4
Vdet DET VSS 0
.ends loop1
