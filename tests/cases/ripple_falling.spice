* Stand-in iref: the pin sinks a twentieth of the current of an rppd unit
* across 3.6 V - V(VDD), so the pin current falls as VDD rises
.subckt iref VDD VSS IREF
Bfall top VSS v = 3.6 - v(VDD)
XR top bottom VSS rppd w=0.5u l=23u
Vsense bottom VSS 0
Fcopy IREF VSS Vsense 0.05
.ends iref
