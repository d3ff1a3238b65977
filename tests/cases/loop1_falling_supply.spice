* Stand-in loop 1 for the loop 1 bench: I1 = 2 uA (2.2 V - VDD) / 1 V, falling with the supply
.subckt loop1 VDD VSS I1 NG
Vng NG VSS 0.3
Bi1 VDD I1 i = 2u * (2.2 - v(VDD, VSS))
.ends loop1
