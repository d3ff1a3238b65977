Reference block temperature drift

Vdd vdd 0 {vdd}
Xdut vdd 0 iref_pin iref

* DIODE LOAD ON A COPY OF VDD
Eload supply 0 vdd 0 1
Vpin load iref_pin 0
Xload load load supply supply sg13_lv_pmos w=8u l=1u

* A point is accepted within reltol of its current. The default of 1e-3 can
* move the figure by 17 ppm/C, so the tolerance is tightened
.options reltol=1e-5

.control
dc temp -20 100 5
let warm = i(vpin)

* BOX DRIFT
* A sweep short of 25 points asks for the figure outside the sweep, so the
* measure fails
let probe = -100
let box = 0
if length(warm) eq 25
  let probe = 27
  let box = (vecmax(warm) - vecmin(warm)) / mean(warm) / 120 * 1e6
end
let figure = warm * 0 + box
meas dc drift_ppm_per_c find figure at=$&probe
.endc

.end
