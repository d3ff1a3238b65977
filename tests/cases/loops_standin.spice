.subckt loop_site VDD VSS NG level=3u dc_factor=1 start=2u bump=1 bump_from=3u bump_to=4u after=1 w=4u l=2u ng=1
* The loop's current into a kit diode: zero until START after the ramp, then
* LEVEL, BUMP times LEVEL from BUMP_FROM to BUMP_TO, and AFTER times LEVEL from
* there on; DC_FACTOR times LEVEL at the operating point
Vshape shape VSS dc {dc_factor} pwl(0 0 {ramp+start} 0 {ramp+start+1n} 1 {ramp+bump_from} 1
+ {ramp+bump_from+1n} {bump} {ramp+bump_to} {bump} {ramp+bump_to+1n} {after})
Gloop VDD NG shape VSS {level}
Xdiode NG NG VSS VSS sg13_lv_nmos w={w} l={l} ng={ng}
.ends loop_site

.subckt iref VDD VSS IREF
* Each loop's site on its NG net, at the size of its M1, and a load on the pin
Xloop1 VDD VSS NG1 loop_site level={level1} dc_factor={dc1} start={start1} bump={bump1}
+ bump_from={from1} bump_to={to1} after={after1} w=7u l=2u ng=1
Xloop2 VDD VSS NG2 loop_site level={level2} dc_factor={dc2} start={start2} bump={bump2}
+ bump_from={from2} bump_to={to2} after={after2} w=8u l=1u ng=2
Rpin IREF VSS 100k
.ends iref
