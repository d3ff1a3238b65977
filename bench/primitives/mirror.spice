Mirror ratio error of the generator test cells

Vdd vdd 0 {vdd}

* NMIRROR_1_4_W1
Vin_n1 vdd feed_n1 0
Iin_n1 feed_n1 in_n1 10u
Eout_n1 hold_n1 0 in_n1 0 1
Vout_n1 hold_n1 out_n1 0
Xn1 in_n1 out_n1 0 nmirror_1_4_w1

* NMIRROR_1_4_W2
Vin_n2 vdd feed_n2 0
Iin_n2 feed_n2 in_n2 10u
Eout_n2 hold_n2 0 in_n2 0 1
Vout_n2 hold_n2 out_n2 0
Xn2 in_n2 out_n2 0 nmirror_1_4_w2

* NCASCODE_1_1_2_W1
* VCAS of both cascode cells follows IN with a 0.18 V offset because V(IN)
* moves by 0.1 V over the corners and a fixed bias cannot follow it. The
* offset leaves the lower row 0.17 to 0.22 V and the reference cascode at
* least 30 mV above Vgs - Vth at every corner. Headroom is tightest for w2
* at ff, where V(IN) is only 0.37 V.
Vin_c1 vdd feed_c1 0
Iin_c1 feed_c1 in_c1 10u
Ecas_c1 track_c1 0 in_c1 0 1
Vcas_c1 vcas_c1 track_c1 0.18
Eout1_c1 hold1_c1 0 in_c1 0 1
Vout1_c1 hold1_c1 out1_c1 0
Eout2_c1 hold2_c1 0 in_c1 0 1
Vout2_c1 hold2_c1 out2_c1 0
Xc1 in_c1 out1_c1 out2_c1 vcas_c1 0 ncascode_1_1_2_w1

* NCASCODE_1_1_2_W2
Vin_c2 vdd feed_c2 0
Iin_c2 feed_c2 in_c2 10u
Ecas_c2 track_c2 0 in_c2 0 1
Vcas_c2 vcas_c2 track_c2 0.18
Eout1_c2 hold1_c2 0 in_c2 0 1
Vout1_c2 hold1_c2 out1_c2 0
Eout2_c2 hold2_c2 0 in_c2 0 1
Vout2_c2 hold2_c2 out2_c2 0
Xc2 in_c2 out1_c2 out2_c2 vcas_c2 0 ncascode_1_1_2_w2

* PMIRROR_1_4_W1
Iin_p1 in_p1 sink_p1 10u
Vin_p1 sink_p1 0 0
Eout_p1 hold_p1 0 in_p1 0 1
Vout_p1 out_p1 hold_p1 0
Xp1 in_p1 out_p1 vdd pmirror_1_4_w1

* PMIRROR_1_4_W2
Iin_p2 in_p2 sink_p2 10u
Vin_p2 sink_p2 0 0
Eout_p2 hold_p2 0 in_p2 0 1
Vout_p2 out_p2 hold_p2 0
Xp2 in_p2 out_p2 vdd pmirror_1_4_w2

.control
op

* RATIO ERROR
let nmirror_1_4_w1_err_pct = (i(vout_n1) / (4 * i(vin_n1)) - 1) * 100
let nmirror_1_4_w2_err_pct = (i(vout_n2) / (4 * i(vin_n2)) - 1) * 100
let ncascode_1_1_2_w1_out1_err_pct = (i(vout1_c1) / (1 * i(vin_c1)) - 1) * 100
let ncascode_1_1_2_w1_out2_err_pct = (i(vout2_c1) / (2 * i(vin_c1)) - 1) * 100
let ncascode_1_1_2_w2_out1_err_pct = (i(vout1_c2) / (1 * i(vin_c2)) - 1) * 100
let ncascode_1_1_2_w2_out2_err_pct = (i(vout2_c2) / (2 * i(vin_c2)) - 1) * 100
let pmirror_1_4_w1_err_pct = (i(vout_p1) / (4 * i(vin_p1)) - 1) * 100
let pmirror_1_4_w2_err_pct = (i(vout_p2) / (4 * i(vin_p2)) - 1) * 100

print nmirror_1_4_w1_err_pct nmirror_1_4_w2_err_pct
print ncascode_1_1_2_w1_out1_err_pct ncascode_1_1_2_w1_out2_err_pct
print ncascode_1_1_2_w2_out1_err_pct ncascode_1_1_2_w2_out2_err_pct
print pmirror_1_4_w1_err_pct pmirror_1_4_w2_err_pct
.endc

.end
