Temperature stage with and without a diode in series with R_T, fed from loop 1
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include built/loop1.spice

Vdd vdd 0 1.2
Xloop vdd 0 i1 ng loop1
Ehold hold 0 ng 0 1
Vi1 hold i1 0

* STAGE AS PLANNED: R_T FROM VDD, M16 GATE AT ITS LOWER END
* The sinks are ideal copies of 2.5 I1, so only the stage is compared.
Fplain gp 0 Vi1 -2.5
XRTP vdd gp 0 rppd w=0.5u l=160u
XM16P itp gp vdd vdd sg13_lv_pmos w=2u l=4u ng=1
Vitp itp 0 0.5

* WITHDRAWN STAGE: DIODE MD MATCHED IN CURRENT DENSITY TO M16, IN SERIES WITH R_T
Fdiode gd 0 Vi1 -2.5
XMD vdd md md vdd sg13_lv_pmos w=16u l=4u ng=1
XRTD md gd 0 rppd w=0.5u l=20u
XM16D itd gd vdd vdd sg13_lv_pmos w=2u l=4u ng=1
Vitd itd 0 0.5

.control
set num_threads=1
dc temp -20 100 1
let i_out = -i(vi1)
let drop_plain = v(vdd) - v(gp)
let drop_diode = v(vdd) - v(gd)
let i_t_plain = i(vitp)
let i_t_diode = i(vitd)
let i_out_rise = i_out[120] / i_out[0]
let i_t_plain_rise = i_t_plain[120] / i_t_plain[0]
let i_t_diode_rise = i_t_diode[120] / i_t_diode[0]
let drop_plain_27 = drop_plain[47]
let drop_diode_27 = drop_diode[47]
let i_t_plain_27_ua = i_t_plain[47] * 1e6
let i_t_diode_27_ua = i_t_diode[47] * 1e6
print drop_plain_27 drop_diode_27 i_t_plain_27_ua i_t_diode_27_ua
print i_out_rise i_t_plain_rise i_t_diode_rise
.endc

.end
