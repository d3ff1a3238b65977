Reference block operating point and supply current

Vdd vdd 0 {vdd}
Xdut vdd 0 iref_pin iref

* DIODE LOAD
* The load hangs from a copy of VDD, so Vdd carries the block's own current only
Eload supply 0 vdd 0 1
Vpin load iref_pin 0
Xload load load supply supply sg13_lv_pmos w=8u l=1u

.control
op
let iref_ua = i(vpin) * 1e6
let idd_ua = -i(vdd) * 1e6
print iref_ua
print idd_ua
.endc

.end
