* Stand-in block for the stage bench: 1 uA into OUT, whose diode is a kit
* NMOS of MD's size, and a pin that carries twice the diode's current, so
* the pin follows I_OUT with a gain of exactly 1
.subckt iref VDD VSS IREF
Iout VDD OUT 1u
Vsense OUT MDD 0
XMD MDD OUT VSS VSS sg13_lv_nmos w=2.6u l=2u ng=1
Fpin IREF VSS Vsense 2
.ends iref
