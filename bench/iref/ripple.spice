Reference block ripple sensitivity with a toggling inverter chain on its supply

* Output-current range of the specification; the mean pin current must lie in it
.param ilo=7.5u ihi=12.5u

.csparam freq = {freq}
.csparam ilo = {ilo}
.csparam ihi = {ihi}

* SUPPLY AND BLOCK
Vsupply source 0 dc {vdd} sin({vdd} 50m {freq})
Rfeed source vdd 10
Xdut vdd 0 iref_pin iref

* DIODE LOAD ON A COPY OF THE SHARED NODE
Eload supply 0 vdd 0 1
Vpin load iref_pin 0
Xload load load supply supply sg13_lv_pmos w=8u l=1u

* INVERTER CHAIN AT 20 MHZ
* Eight stages of the kit's inv_1 sizes, with its drain areas
Vclock chain0 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)
Xn1 chain1 chain0 0 0 sg13_lv_nmos w=0.74u l=0.13u ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
Xp1 chain1 chain0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
Xn2 chain2 chain1 0 0 sg13_lv_nmos w=0.74u l=0.13u ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
Xp2 chain2 chain1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
Xn3 chain3 chain2 0 0 sg13_lv_nmos w=0.74u l=0.13u ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
Xp3 chain3 chain2 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
Xn4 chain4 chain3 0 0 sg13_lv_nmos w=0.74u l=0.13u ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
Xp4 chain4 chain3 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
Xn5 chain5 chain4 0 0 sg13_lv_nmos w=0.74u l=0.13u ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
Xp5 chain5 chain4 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
Xn6 chain6 chain5 0 0 sg13_lv_nmos w=0.74u l=0.13u ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
Xp6 chain6 chain5 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
Xn7 chain7 chain6 0 0 sg13_lv_nmos w=0.74u l=0.13u ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
Xp7 chain7 chain6 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
Xn8 chain8 chain7 0 0 sg13_lv_nmos w=0.74u l=0.13u ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
Xp8 chain8 chain7 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ad=0.3808p as=0.3808p pd=2.92u ps=2.92u

* FILTERED COPIES
* The pin current and the shared node are read through the same first-order
* low-pass at 100 MHz. The raw pin current carries displacement spikes of the
* load's capacitance at every edge of the chain, about 100 ps wide, whose peak
* follows the solver's step rather than the block.
* The copy of the pin current is 1 V for 10 uA, well above the solver's
* absolute voltage tolerance
Hpin pin_copy 0 vpin 1e5
Rpin pin_copy pin_seen 1k
Cpin pin_seen 0 1.5915p
Esupply supply_copy 0 vdd 0 1
Rsupply supply_copy supply_seen 1k
Csupply supply_seen 0 1.5915p

* At the default tolerance the chain's edges move the figure at 100 kHz by
* 12 %, and with the trapezoidal rule the pin current rings after every edge.
* KLU takes about a sixth off the run
.options method=gear reltol=1e-4 klu

.control
set num_threads=1

* WINDOW AND RUN LENGTH
* The window holds whole ripple periods, two or more, and lasts at least
* 1 us. It follows 1 us of ripple, by which the block's response has settled
let periods = ceil(freq * 1u - 1e-6)
if periods lt 2
  let periods = 2
end
let tstart = 1u
let tstop = tstart + periods / freq
let tmax = 1 / freq / 40
if tmax gt 5n
  let tmax = 5n
end
tran $&tmax $&tstop 0 $&tmax

* PEAK TO PEAK OVER THE WINDOW
meas tran pin_pp pp v(pin_seen) from=$&tstart to=$&tstop
meas tran pin_mean avg v(pin_seen) from=$&tstart to=$&tstop
meas tran supply_pp pp v(supply_seen) from=$&tstart to=$&tstop
let iref_mean = pin_mean * 1e-5

* VOID RUN
* signoff voids a run only on a failed measure, so a mean outside the
* output-current range asks for the figure before time zero
let figure = time * 0
let probe = -1
if (iref_mean ge ilo) & (iref_mean le ihi)
  let figure = time * 0 + pin_pp / pin_mean * 100 / supply_pp
  let probe = tstart
end
meas tran ripple_pct_per_v find figure at=$&probe
.endc

.end
