* Stand-in iref: one rppd unit from IREF to VSS
.subckt iref VDD VSS IREF
XR IREF VSS VSS rppd w=0.5u l=130u
.ends iref
