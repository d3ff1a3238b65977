* Stand-in loop 1 for the loop 1 bench: I1 = 3 uA (1 + 0.003 (T - 27)), no supply dependence
.subckt loop1 VDD VSS I1 NG
Vng NG VSS 0.3
Bi1 VDD I1 i = 3u * (1 + 0.003 * (temper - 27))
.ends loop1
