.subckt injector_site VDD VSS NG gate=1.2 w=0.3u l=10u
* A kit injector with its gate held at GATE and its drain at 0.4 V
Vng NG VSS 0.4
Vdet DET VSS {gate}
Xinj NG DET VDD VDD sg13_lv_pmos w={w} l={l}
.ends injector_site

.subckt stage_sites VDD VSS gate_c=1.2 gate_b=1.2
* The temperature stage's injectors into Y and into VN2
Vy Y VSS 0.4
Vvn2 VN2 VSS 0.4
Vdet DET VSS {gate_c}
Vdetb DETB VSS {gate_b}
XMS3 Y DET VDD VDD sg13_lv_pmos w={stage_w} l={stage_l}
XMSB3 VN2 DETB VDD VDD sg13_lv_pmos w={stage_w} l={stage_l}
.ends stage_sites

.subckt iref VDD VSS IREF
* The stage stand-in is named apart, so the cell is missing
Iout IREF VSS 10u
Xloop1 VDD VSS NG1 injector_site gate=0.6 w={loop_w} l={loop_l}
Xloop2 VDD VSS NG2 injector_site gate=0.75 w={loop_w} l={loop_l}
Xstage VDD VSS stage_sites_missing gate_c=0.8 gate_b=0.9
.ends iref
