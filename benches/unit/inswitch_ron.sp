Input switch on-resistance over input common mode

.include ../../circuit/tgate.spice
.include ../../circuit/inswitch.spice

Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}
Vcm cm 0 0.6

* phi1, cal low: S1p and S1n
Xa cm cm a_botp a_botn hi 0 0 hi 0 vdd 0 inswitch
Va_p cm a_botp 5m
Va_n cm a_botn 5m

* phi1, cal high: the short through S1s, botn left to S1n
Xb cm cm b_botp b_botn hi 0 0 hi hi vdd 0 inswitch
Vb_p cm b_botp 5m

* phi2: S2
Xc cm cm c_botp c_botn 0 hi hi 0 0 vdd 0 inswitch
Vc_p c_botp cm 0
Vc_n cm c_botn 5m

.control
set num_threads=1
dc Vcm 0.3 0.9 0.005
let r_s1p = 5m / (-i(Va_p))
let r_s1n = 5m / (-i(Va_n))
let r_short = 5m / (-i(Vb_p))
let r_s2 = 5m / (-i(Vc_n))
meas dc s1p_ron_max max r_s1p from=0.4 to=0.8
meas dc s1p_ron_max_at max_at r_s1p from=0.4 to=0.8
meas dc s1n_ron_max max r_s1n from=0.4 to=0.8
meas dc short_ron_max max r_short from=0.4 to=0.8
meas dc s2_ron_max max r_s2 from=0.4 to=0.8
meas dc s2_ron_max_at max_at r_s2 from=0.4 to=0.8
meas dc s1p_ron_06 find r_s1p at=0.6
meas dc s2_ron_06 find r_s2 at=0.6
.endc
.end
