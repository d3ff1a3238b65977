Settling time of each loop's current in the block after a supply ramp

* Own ranges of the loops' currents, beyond the block's corners on the
* schematic (2.04 to 4.27 uA and 2.55 to 5.97 uA at the five corners); the
* operating point must lie in them
.param i1lo=1.75u i1hi=5.8u i2lo=2.0u i2hi=7.2u

.csparam ramp = {ramp}
.csparam i1lo = {i1lo}
.csparam i1hi = {i1hi}
.csparam i2lo = {i2lo}
.csparam i2hi = {i2hi}

* SUPPLY AND BLOCK
Vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Xdut vdd 0 iref_pin iref

* DIODE LOAD
Eload supply 0 vdd 0 1
Vpin load iref_pin 0
Xload load load supply supply sg13_lv_pmos w=8u l=1u

* LOOP CURRENT REPLICAS
* Each replica has the size of its loop's diode M1, with gate and drain
* driven from NG, so it carries the loop's current without loading the
* block. The subtractor's node I2 is not read: MB's gate on it moves with
* OUT when loop 1 starts, so a copy read there settles with loop 1.
Egate1 gate1 0 xdut.ng1 0 1
Vloop1 gate1 drain1 0
Xloop1 drain1 gate1 0 0 sg13_lv_nmos w=7u l=2u ng=1

Egate2 gate2 0 xdut.ng2 0 1
Vloop2 gate2 drain2 0
Xloop2 drain2 gate2 0 0 sg13_lv_nmos w=8u l=1u ng=2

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
let iop1 = i(vloop1)
let iop2 = i(vloop2)
set operating = $curplot

let tstop = ramp + 50u
let tmax = ramp / 1000 + 40n
tran $&tmax $&tstop 0 $&tmax
let points = length(time)
let final = points - 1

* BANDS OF 1 PERCENT
* The operating point is the reference: a loop that stays at zero through
* the transient would settle at once on its own final value.
let iop1 = {$operating}.iop1
let iop2 = {$operating}.iop2
let excess1 = abs(i(vloop1) - iop1) - 0.01 * abs(iop1)
let excess2 = abs(i(vloop2) - iop2) - 0.01 * abs(iop2)
let last1 = vecmax((excess1 gt 0) * vector(points))
let last2 = vecmax((excess2 gt 0) * vector(points))

* LAST EXIT FROM EACH BAND
let settled1 = 0
if excess1[last1] gt 0
  let settled1 = time[last1]
  if last1 lt final
    let next = last1 + 1
    let settled1 = time[last1] + (time[next] - time[last1]) * excess1[last1] / (excess1[last1] - excess1[next])
  end
end
let figure1 = time * 0 + (settled1 - ramp) * (settled1 gt ramp) / 1u

let settled2 = 0
if excess2[last2] gt 0
  let settled2 = time[last2]
  if last2 lt final
    let next = last2 + 1
    let settled2 = time[last2] + (time[next] - time[last2]) * excess2[last2] / (excess2[last2] - excess2[next])
  end
end
let figure2 = time * 0 + (settled2 - ramp) * (settled2 gt ramp) / 1u

* VOID RUNS
* signoff voids a run only on a failed measure, so a loop that fails either
* check asks for its figure before time zero.
let valid1 = (iop1 ge i1lo) & (iop1 le i1hi) & (excess1[final] le 0)
let valid2 = (iop2 ge i2lo) & (iop2 le i2hi) & (excess2[final] le 0)
if valid1
  let probe1 = ramp
else
  let probe1 = -1
end
if valid2
  let probe2 = ramp
else
  let probe2 = -1
end
meas tran loop1_settle_us find figure1 at=$&probe1
meas tran loop2_settle_us find figure2 at=$&probe2
.endc

.end
