* Stand-in for the stage bench that lacks the block
.subckt other VDD VSS IREF
Rpin IREF VSS 100k
.ends other
