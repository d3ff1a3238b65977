Reference block line sensitivity

Vdd vdd 0 {vdd}
Xdut vdd 0 iref_pin iref

* DIODE LOAD ON A COPY OF VDD
Eload supply 0 vdd 0 1
Vpin load iref_pin 0
Xload load load supply supply sg13_lv_pmos w=8u l=1u

* A point is accepted within reltol of its current. The default of 1e-3 can
* move the figure by 0.8 %/V, so the tolerance is tightened
.options reltol=1e-5

.control
dc vdd 1.08 1.32 0.01
let sweep = i(vpin)

* BOX SLOPE
* ngspice keeps the points before a failed step and goes on, so a sweep short
* of 25 points asks for the figure outside the sweep and the measure fails
let probe = 0
let box = 0
if length(sweep) eq 25
  let probe = 1.2
  let box = (vecmax(sweep) - vecmin(sweep)) / sweep[12] / 0.24 * 100
end
let figure = sweep * 0 + box
meas dc line_pct_per_v find figure at=$&probe
.endc

.end
