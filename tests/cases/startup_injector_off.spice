.subckt loop1 VDD VSS I1 NG
* Kit injector with DET at VDD, so it is off
Iout VDD I1 {(ilo+ihi)/2}
Vng NG VSS 0.4
Vdet VDD DET 0
Xinj NG DET VDD VDD sg13_lv_pmos w={inj_w} l={inj_l}
.ends loop1
