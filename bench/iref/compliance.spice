Reference block current with the pin forced to both ends of its range

Vdd vdd 0 {vdd}
Xdut vdd 0 iref_pin iref
Vpin iref_pin 0 0.4

.control
* PIN AT 0.4 V
op
let iref_low_ua = -i(vpin) * 1e6
print iref_low_ua

* PIN AT VDD
let high = v(vdd)
alter vpin dc = $&high
op
let iref_high_ua = -i(vpin) * 1e6
print iref_high_ua
.endc

.end
