* Stand-in iref: the pin sinks LEVEL times 1 + SLOPE (V(VDD) - vdd), and
* BUMP more for BUMP_WIDTH from BUMP_AT, with edges of 1 ps
.subckt iref VDD VSS IREF
Bsink IREF VSS i = {level} * (1 + {slope} * (v(VDD) - {vdd}))
Ibump IREF VSS pwl(0 0 {bump_at} 0 {bump_at + 1p} {bump} {bump_at + 1p + bump_width} {bump}
+ {bump_at + 2p + bump_width} 0)
.ends iref
