Capacitance of the MIM array test cells

Vdd vdd 0 {vdd}

* CMIM_2X2_W10
* Each array and its target hang from VDD through a source that carries the
* AC drive and reads the current. BOT is ground, and so is the substrate of
* the extracted cell, so the top plate's wiring to the substrate counts too.
Va1 vdd top_a1 dc 0 ac 1
Xa1 top_a1 0 cmim_2x2_w10

* CMIM_2X2_W10 TARGET, 4 UNITS OF 10 X 10 UM
Vt1 vdd top_t1 dc 0 ac 1
Xt1_1 top_t1 0 cap_cmim w=10u l=10u
Xt1_2 top_t1 0 cap_cmim w=10u l=10u
Xt1_3 top_t1 0 cap_cmim w=10u l=10u
Xt1_4 top_t1 0 cap_cmim w=10u l=10u

* CMIM_3X4_W7
Va2 vdd top_a2 dc 0 ac 1
Xa2 top_a2 0 cmim_3x4_w7

* CMIM_3X4_W7 TARGET, 12 UNITS OF 7 X 7 UM
Vt2 vdd top_t2 dc 0 ac 1
Xt2_1 top_t2 0 cap_cmim w=7u l=7u
Xt2_2 top_t2 0 cap_cmim w=7u l=7u
Xt2_3 top_t2 0 cap_cmim w=7u l=7u
Xt2_4 top_t2 0 cap_cmim w=7u l=7u
Xt2_5 top_t2 0 cap_cmim w=7u l=7u
Xt2_6 top_t2 0 cap_cmim w=7u l=7u
Xt2_7 top_t2 0 cap_cmim w=7u l=7u
Xt2_8 top_t2 0 cap_cmim w=7u l=7u
Xt2_9 top_t2 0 cap_cmim w=7u l=7u
Xt2_10 top_t2 0 cap_cmim w=7u l=7u
Xt2_11 top_t2 0 cap_cmim w=7u l=7u
Xt2_12 top_t2 0 cap_cmim w=7u l=7u

.control
ac lin 1 1meg 1meg

* CAPACITANCE AND VALUE ERROR
* A series resistance R scales the imaginary part by 1 / (1 + (omega R C)^2),
* which stays within 1e-6 of 1 at 1 MHz for any R under 100 ohm
let omega = 2 * pi * 1e6
let cmim_2x2_w10_ff = -imag(i(va1)) / omega * 1e15
let cmim_2x2_w10_err_pct = (imag(i(va1)) / imag(i(vt1)) - 1) * 100
let cmim_3x4_w7_ff = -imag(i(va2)) / omega * 1e15
let cmim_3x4_w7_err_pct = (imag(i(va2)) / imag(i(vt2)) - 1) * 100

print cmim_2x2_w10_ff cmim_2x2_w10_err_pct
print cmim_3x4_w7_ff cmim_3x4_w7_err_pct
.endc

.end
