.subckt loop1 VDD VSS I1 NG
* Kit injector with DET at VSS, so it is fully on
Iout VDD I1 {(ilo+ihi)/2}
Vng NG VSS 0.4
Vdet DET VSS 0
Xinj NG DET VDD VDD sg13_lv_pmos w={inj_w} l={inj_l}
.ends loop1
