Resistor string value of the generator test cells

Vdd vdd 0 {vdd}

* RSTRING_20K
* Each string and its target hang from VDD through a zero-volt source that
* reads the current, so the supply's value drops out of the error
Vs20 vdd a20 0
Xs20 a20 0 0 rstring_20k

* RSTRING_20K TARGET, 4 UNITS OF W 0.5 L 9.46
Vt20 vdd t20_0 0
Xt20_1 t20_0 t20_1 0 rppd w=0.5u l=9.46u
Xt20_2 t20_1 t20_2 0 rppd w=0.5u l=9.46u
Xt20_3 t20_2 t20_3 0 rppd w=0.5u l=9.46u
Xt20_4 t20_3 0 0 rppd w=0.5u l=9.46u

* RSTRING_50K, TAPS OPEN
Vs50 vdd a50 0
Xs50 a50 0 t1_50 t2_50 0 rstring_50k

* RSTRING_50K TARGET, 10 UNITS OF W 1.0 L 19.075
Vt50 vdd t50_0 0
Xt50_1 t50_0 t50_1 0 rppd w=1u l=19.075u
Xt50_2 t50_1 t50_2 0 rppd w=1u l=19.075u
Xt50_3 t50_2 t50_3 0 rppd w=1u l=19.075u
Xt50_4 t50_3 t50_4 0 rppd w=1u l=19.075u
Xt50_5 t50_4 t50_5 0 rppd w=1u l=19.075u
Xt50_6 t50_5 t50_6 0 rppd w=1u l=19.075u
Xt50_7 t50_6 t50_7 0 rppd w=1u l=19.075u
Xt50_8 t50_7 t50_8 0 rppd w=1u l=19.075u
Xt50_9 t50_8 t50_9 0 rppd w=1u l=19.075u
Xt50_10 t50_9 0 0 rppd w=1u l=19.075u

.control
op

* RESISTANCE AND VALUE ERROR
let rstring_20k_kohm = v(a20) / i(vs20) / 1000
let rstring_20k_err_pct = (i(vt20) / i(vs20) - 1) * 100
let rstring_50k_kohm = v(a50) / i(vs50) / 1000
let rstring_50k_err_pct = (i(vt50) / i(vs50) - 1) * 100

print rstring_20k_kohm rstring_20k_err_pct
print rstring_50k_kohm rstring_50k_err_pct
.endc

.end
