.subckt loop1 VDD VSS I1 NG
* Runs at the operating point, stays at zero through the transient
Vshape shape VSS dc 1 pwl(0 0 1 0)
Gout VDD I1 shape VSS {(ilo+ihi)/2}
Vng NG VSS 0.4
Vdet DET VSS 0
.ends loop1
