* Stand-in iref with a garbled line
.subckt iref VDD VSS IREF
XR IREF VSS VSS rppd w=0.5u l=
.ends iref
