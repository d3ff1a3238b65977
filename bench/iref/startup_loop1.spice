Start-up time of loop 1 after a supply ramp

* Loop 1's own range stands in for the block's 7.5 to 12.5 uA: its corner
* study gives 2.19 to 4.84 uA, and the range is 20 % beyond both ends
.param ilo=1.75u ihi=5.8u

* Size of loop 1's injector MS3
.param inj_w=0.3u inj_l=10u

.csparam ramp = {ramp}
.csparam ilo = {ilo}
.csparam ihi = {ihi}

* SUPPLY AND LOOP
Vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Xdut vdd 0 i1 ng loop1

* OUTPUT HELD AT THE DIODE NODE
Ehold hold 0 ng 0 1
Vout i1 hold 0

* INJECTOR REPLICA
* NG is a port of loop1, so its level is taken from the net ng. The node
* xdut.ng does not exist.
Egate gate 0 xdut.det 0 1
Edrain drain 0 ng 0 1
Vleak sense drain 0
Xleak sense gate vdd vdd sg13_lv_pmos w={inj_w} l={inj_l}

* TIME POINTS AFTER THE RAMP
* The pulse edges are breakpoints 100 ns apart after the ramp, and ngspice
* takes four steps between two of them. This resolves the settling time on a
* 1 ms ramp without a fine step across the whole ramp.
Vtick tick 0 pulse(0 1 {ramp} 100n 100n 100n 400n)
Rtick tick 0 1k

.control
op
let iop = i(vout)
let startup_leak_ua = i(vleak) * 1e6
print startup_leak_ua
set operating = $curplot

let tstop = ramp + 50u
let tmax = ramp / 1000 + 40n
tran $&tmax $&tstop 0 $&tmax

* BAND OF 1 PERCENT
let iop = {$operating}.iop
let excess = abs(i(vout) - iop) - 0.01 * abs(iop)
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
