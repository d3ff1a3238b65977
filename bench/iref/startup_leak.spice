Current of the block's start-up injectors at the operating point

* Injectors MS3 of both loops, and MS3 and MSB3 of the temperature stage
.param loop_w=0.3u loop_l=0.5u stage_w=0.3u stage_l=0.5u

* SUPPLY AND BLOCK
Vdd vdd 0 {vdd}
Xdut vdd 0 iref_pin iref

* DIODE LOAD
Eload supply 0 vdd 0 1
Vpin load iref_pin 0
Xload load load supply supply sg13_lv_pmos w=8u l=1u

* INJECTOR REPLICAS
* Each replica sees the gate and drain of one injector, so it carries the
* same current without loading the block.
Egate1 gate1 0 xdut.xloop1.det 0 1
Edrain1 drain1 0 xdut.ng1 0 1
Vleak1 sense1 drain1 0
Xleak1 sense1 gate1 vdd vdd sg13_lv_pmos w={loop_w} l={loop_l}

Egate2 gate2 0 xdut.xloop2.det 0 1
Edrain2 drain2 0 xdut.ng2 0 1
Vleak2 sense2 drain2 0
Xleak2 sense2 gate2 vdd vdd sg13_lv_pmos w={loop_w} l={loop_l}

Egate3 gate3 0 xdut.xstage.det 0 1
Edrain3 drain3 0 xdut.xstage.y 0 1
Vleak3 sense3 drain3 0
Xleak3 sense3 gate3 vdd vdd sg13_lv_pmos w={stage_w} l={stage_l}

Egate4 gate4 0 xdut.xstage.detb 0 1
Edrain4 drain4 0 xdut.xstage.vn2 0 1
Vleak4 sense4 drain4 0
Xleak4 sense4 gate4 vdd vdd sg13_lv_pmos w={stage_w} l={stage_l}

.control
op
let leak = vector(4)
let leak[0] = i(vleak1)
let leak[1] = i(vleak2)
let leak[2] = i(vleak3)
let leak[3] = i(vleak4)
let startup_leak_ua = vecmax(leak) * 1e6
print startup_leak_ua
.endc

.end
