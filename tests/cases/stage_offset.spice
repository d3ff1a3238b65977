* Stand-in block for the stage bench: the pin carries 3 uA besides twice the
* diode's current of 1 uA, so a 1 % change of I_OUT moves the pin by
* 0.02 uA of 5 uA, a gain of 0.4
.subckt iref VDD VSS IREF
Iout VDD OUT 1u
Vsense OUT MDD 0
XMD MDD OUT VSS VSS sg13_lv_nmos w=2.6u l=2u ng=1
Fpin IREF VSS Vsense 2
Ifix IREF VSS 3u
.ends iref
