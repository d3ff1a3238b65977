Loop 1 current, line slope and drift

* The default reltol lets each point of a sweep move by 0.1 %, a good part
* of a box slope
.options reltol=1e-5

Vdd vdd 0 {vdd}
Xdut vdd 0 i1 ng loop1

* I1 COPY HELD AT THE LOOP'S OWN MIRROR DRAIN
Ehold hold 0 ng 0 1
Vi1 hold i1 0

.control
set num_threads=1
op
let i1_ua = -i(vi1) * 1e6
print i1_ua

* LINE: BOX SLOPE OVER 1.08 TO 1.32 V
dc vdd 1.08 1.32 0.01
let sweep = -i(vi1)
let line_pct_per_v = (vecmax(sweep) - vecmin(sweep)) / sweep[12] / 0.24 * 100
print line_pct_per_v

* DRIFT: BOX OVER -20 TO 100 C AT THIS SUPPLY
dc temp -20 100 5
let warm = -i(vi1)
let drift_ppm_per_c = (vecmax(warm) - vecmin(warm)) / mean(warm) / 120 * 1e6
print drift_ppm_per_c
.endc

.end
