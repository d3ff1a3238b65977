Reference chain of the built cells: I_REF at the pin, its line slope, drift, and the temperature stage's gain

* The default reltol lets each point of a sweep move by 0.1 %, a good part
* of a box slope
.options reltol=1e-5

Vdd vdd 0 {vdd}
Xloop1 vdd 0 out ng1 loop1
Xloop2 vdd 0 i2 ng2 loop2
Xsubtractor i2 out 0 sout subtractor
Vout sout 0 0
Xstage vdd 0 out ref vcnl temperature_stage
Xoutput ref pin vcnl 0 output_mirror

* A small current into OUT moves I_OUT for the gain
Iinj 0 out 0

* DIODE LOAD ON A COPY OF VDD
Eload supply 0 vdd 0 1
Vpin load pin 0
Xload load load supply supply sg13_lv_pmos w=8u l=1u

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
alter iinj dc = 0

* LINE: BOX SLOPE OVER 1.08 TO 1.32 V; a sweep short of 25 points voids it
dc vdd 1.08 1.32 0.01
let sweep = i(vpin)
if length(sweep) eq 25
  let line_pct_per_v = (vecmax(sweep) - vecmin(sweep)) / sweep[12] / 0.24 * 100
  print line_pct_per_v
end

* DRIFT: BOX OVER -20 TO 100 C AT THIS SUPPLY
dc temp -20 100 5
let warm = i(vpin)
if length(warm) eq 25
  let drift_ppm_per_c = (vecmax(warm) - vecmin(warm)) / mean(warm) / 120 * 1e6
  print drift_ppm_per_c
end
.endc

.end
