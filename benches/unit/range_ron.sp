Range switch on-resistance and off leakage

.include ../../circuit/tgate.spice
.include ../../circuit/range.spice

Vdd vdd 0 {vdd}
Vvx vx 0 0.8
Vvcm vcm 0 0.6
Vs s 0 0.6

* gain 4: joined paths, swept over the node voltage
Xa vdd 0 0 vdd s a_xe s a_cfoe s a_ye vx vcm vdd 0 range
Va_x s a_xe 5m
Va_c s a_cfoe 5m
Va_y s a_ye 5m

* gain 16: idle plates to VX and VCM, X and Y left at the swept voltage
Xb 0 vdd vdd 0 s b_xe s b_cfoe s b_ye vx vcm vdd 0 range
Vb_x vx b_xe 5m
Vb_c vcm b_cfoe 5m
Vb_y vx b_ye 5m

* off leakage into X and Y, 50 mV away from VX
Vlk xl 0 0.85
Xc 0 vdd vdd 0 xl_s c_xe s c_cfoe yl_s c_ye vx vcm vdd 0 range
Vc_x xl xl_s 0
Vc_y xl yl_s 0
Xd vdd 0 0 vdd xd_s xd_s s s yd_s yd_s vx vcm vdd 0 range
Vd_x xl xd_s 0
Vd_y xl yd_s 0

.control
set num_threads=1
dc Vs 0.3 0.9 0.005
let r_join_x = 5m / (-i(Va_x))
let r_join_y = 5m / (-i(Va_y))
let r_join_cfo = 5m / (-i(Va_c))
let r_hold_x = 5m / (-i(Vb_x))
let r_hold_y = 5m / (-i(Vb_y))
let r_hold_cfo = 5m / (-i(Vb_c))
let leak_g16_pa = i(Vc_x) * 1e12
let leak_g4_pa = i(Vd_x) * 1e12
meas dc join_x_ron_08 find r_join_x at=0.8
meas dc join_y_ron_08 find r_join_y at=0.8
meas dc join_cfo_ron_max max r_join_cfo from=0.3 to=0.9
meas dc hold_x_ron find r_hold_x at=0.6
meas dc hold_y_ron find r_hold_y at=0.6
meas dc hold_cfo_ron find r_hold_cfo at=0.6
meas dc x_leak_g16_pa find leak_g16_pa at=0.6
meas dc x_leak_g4_pa find leak_g4_pa at=0.6
.endc
.end
