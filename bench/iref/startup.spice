Start-up time of the reference block after a supply ramp

* Output-current range of the specification; the operating point must lie in it
.param ilo=7.5u ihi=12.5u

.csparam ramp = {ramp}
.csparam ilo = {ilo}
.csparam ihi = {ihi}

* SUPPLY AND BLOCK
Vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Xdut vdd 0 iref_pin iref

* DIODE LOAD
Eload supply 0 vdd 0 1
Vpin load iref_pin 0
Xload load load supply supply sg13_lv_pmos w=8u l=1u

* TIME POINTS AFTER THE RAMP
* The pulse edges are breakpoints 100 ns apart after the ramp, and ngspice
* takes four steps between two of them. This resolves the settling time on a
* 1 ms ramp without a fine step across the whole ramp.
Vtick tick 0 pulse(0 1 {ramp} 100n 100n 100n 400n)
Rtick tick 0 1k

* At the default tolerance the transient stalls at -20 C on some ramps of
* 100 us and 1 ms (a time step of 1e-18 s at loop 1's PG), with either
* integration method. Gear at a tighter tolerance runs every point.
.options method=gear reltol=1e-4

.control
op
let iop = i(vpin)
set operating = $curplot

let tstop = ramp + 50u
let tmax = ramp / 1000 + 40n
tran $&tmax $&tstop 0 $&tmax

* BAND OF 1 PERCENT
let iop = {$operating}.iop
let excess = abs(i(vpin) - iop) - 0.01 * abs(iop)
let points = length(time)
let final = points - 1
let last = vecmax((excess gt 0) * vector(points))

* LAST EXIT FROM THE BAND
let settled = 0
if excess[last] gt 0
  let settled = time[last]
  if last lt final
    let next = last + 1
    let settled = time[last] + (time[next] - time[last]) * excess[last] / (excess[last] - excess[next])
  end
end
let figure = time * 0 + (settled - ramp) * (settled gt ramp) / 1u

* VOID RUN
* signoff voids a run only on a failed measure, so a run that fails either
* check asks for the figure before time zero.
let valid = (iop ge ilo) & (iop le ihi) & (excess[final] le 0)
if valid
  let probe = ramp
else
  let probe = -1
end
meas tran startup_us find figure at=$&probe
.endc

.end
