Gain of the temperature stage in the block: the pin current's relative change over that of I_OUT

* The default reltol lets each point move by 0.1 %, a good part of a 1 %
* step of I_OUT
.options reltol=1e-5

Vdd vdd 0 {vdd}
Xdut vdd 0 pin iref

* DIODE LOAD ON A COPY OF VDD
Eload supply 0 vdd 0 1
Vpin load pin 0
Xload load load supply supply sg13_lv_pmos w=8u l=1u

* I_OUT REPLICA
* A device of MD's size with its gate and drain driven from OUT carries
* I_OUT without loading the block, as MD itself cannot be probed once
* extracted
Egate gate 0 xdut.out 0 1
Vout gate drain 0
Xout drain gate 0 0 sg13_lv_nmos w=2.6u l=2u ng=1

* A small current into OUT moves I_OUT for the gain
Iinj 0 xdut.out 0

.control
set num_threads=1
op
let iref_ua = i(vpin) * 1e6
let iout_ua = i(vout) * 1e6
print iref_ua iout_ua

* GAIN: RELATIVE CHANGE OF I_REF OVER THAT OF I_OUT, FOR 1 % MORE I_OUT
set pin0 = $&i(vpin)
set out0 = $&i(vout)
let step = i(vout) * 0.01
alter iinj dc = $&step
op
let stage_gain = (i(vpin) / $pin0 - 1) / (i(vout) / $out0 - 1)
print stage_gain
.endc

.end
