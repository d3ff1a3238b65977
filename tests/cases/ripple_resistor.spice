* Stand-in iref: the pin sinks a tenth of the current of an rppd unit from VDD
* to VSS, so the pin current is V(VDD) / 10 R. The current is sensed at the
* VSS end, where the unit's capacitance carries none of it
.subckt iref VDD VSS IREF
XR VDD bottom VSS rppd w=0.5u l=23u
Vsense bottom VSS 0
Fcopy IREF VSS Vsense 0.1
.ends iref
