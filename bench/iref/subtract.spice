Subtractor output I_OUT = I1 - N I2, its line slope and drift

* The default reltol lets each point of a sweep move by 0.1 %, a good part
* of a box slope
.options reltol=1e-5

Vdd vdd 0 {vdd}
Xloop1 vdd 0 i1 ng1 loop1
Xloop2 vdd 0 i2 ng2 loop2
Xdut i2n out 0 sout subtractor

* SENSE SOURCES: I1 INTO OUT, I2 INTO THE N MIRROR, I_OUT OUT OF THE DIODE
Vi1 i1 out 0
Vi2 i2 i2n 0
Vout sout 0 0

.control
set num_threads=1
op
let i1_ua = i(vi1) * 1e6
let i2_ua = i(vi2) * 1e6
let iout_ua = i(vout) * 1e6
let ni2_ua = i1_ua - iout_ua
print i1_ua i2_ua iout_ua ni2_ua

* LINE: BOX SLOPES OVER 1.08 TO 1.32 V, AND THE N THAT WOULD CANCEL I1'S
* SLOPE WITH I2'S. A sweep short of 25 points voids the figures.
dc vdd 1.08 1.32 0.01
let one = i(vi1)
let two = i(vi2)
let diff = i(vout)
if length(diff) eq 25
  let line_pct_per_v = (vecmax(diff) - vecmin(diff)) / diff[12] / 0.24 * 100
  let slope_pct_per_v = (diff[24] - diff[0]) / diff[12] / 0.24 * 100
  let i1_line_pct_per_v = (one[24] - one[0]) / one[12] / 0.24 * 100
  let i2_line_pct_per_v = (two[24] - two[0]) / two[12] / 0.24 * 100
  let best_n = (one[24] - one[0]) / (two[24] - two[0])
  print line_pct_per_v slope_pct_per_v i1_line_pct_per_v i2_line_pct_per_v best_n
end

* DRIFT: BOX OVER -20 TO 100 C AT THIS SUPPLY, AND THE SLOPE OF EACH CURRENT
dc temp -20 100 5
let one = i(vi1)
let nsub = i(vi1) - i(vout)
let diff = i(vout)
if length(diff) eq 25
  let drift_ppm_per_c = (vecmax(diff) - vecmin(diff)) / mean(diff) / 120 * 1e6
  let i1_tc_ppm_per_c = (one[24] - one[0]) / one[9] / 120 * 1e6
  let ni2_tc_ppm_per_c = (nsub[24] - nsub[0]) / nsub[9] / 120 * 1e6
  let iout_tc_ppm_per_c = (diff[24] - diff[0]) / diff[9] / 120 * 1e6
  print drift_ppm_per_c i1_tc_ppm_per_c ni2_tc_ppm_per_c iout_tc_ppm_per_c
end
.endc

.end
