* Stand-in block for the stage bench with a garbled line
.subckt iref VDD VSS IREF
Iout VDD OUT 1u
XMD OUT OUT VSS VSS sg13_lv_nmos w=2.6u l=2u ng=1 this is not a card ((
Fpin IREF VSS Vsense 2
.ends iref
