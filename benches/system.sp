Cutazi whole circuit: calibration at the corner, then four levels in each range

.include ../circuit/logic.spice
.include ../circuit/core.spice
.include ../circuit/afe.spice
.include ../circuit/cutazi.spice
.include include/harness.spice

.param trim_code=32
* common-mode move toward mid-range, applied inside phi2 after both inputs were sampled
.param cm_move={vin_cm < 0.6 ? 20m : -20m}

* supply ramps from zero, because the operating point of the switched network is ill-posed
Vdd vdd 0 pwl(0 0 0.1u {vdd})
Vcal cal 0 pwl(0 0 1u 0 1.001u {vdd})

* RANGE falls 300 ns into the phi2 of phase 107
Vrange range 0 pwl(0 {vdd} 215.8u {vdd} 215.801u 0)

* differential input: 10 mV during calibration (the IP shorts its input), then two phases a level
Vdiff diff 0 pwl(0 10m 200u 10m 200.001u 15m 204u 15m 204.001u -15m 208u -15m 208.001u 6m
+ 212u 6m 212.001u -2m 216u -2m 216.001u 60m 220u 60m 220.001u -60m 224u -60m 224.001u 25m 228u 25m 228.001u -8m)

* common mode moves in the phi2 of every odd phase from 101 on
Vcmm cmm 0 pwl(0 0 203.7u 0 203.701u {cm_move} 204.4u {cm_move} 204.401u 0
+ 207.7u 0 207.701u {cm_move} 208.4u {cm_move} 208.401u 0
+ 211.7u 0 211.701u {cm_move} 212.4u {cm_move} 212.401u 0
+ 215.7u 0 215.701u {cm_move} 216.4u {cm_move} 216.401u 0
+ 219.7u 0 219.701u {cm_move} 220.4u {cm_move} 220.401u 0
+ 223.7u 0 223.701u {cm_move} 224.4u {cm_move} 224.401u 0
+ 227.7u 0 227.701u {cm_move} 228.4u {cm_move} 228.401u 0
+ 231.7u 0 231.701u {cm_move} 232.4u {cm_move} 232.401u 0)

Binp inp_source 0 v={vin_cm} + v(cmm) + v(diff)/2
Binn inn_source 0 v={vin_cm} + v(cmm) - v(diff)/2


.control
set num_threads=1
set xtrtol=7
tran 20n 232.6u uic
set wr_singlescale
set wr_vecnames
wrdata system.txt v(out) v(vcm) v(clk) v(cal_done) v(cal_clip) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
.endc
.end
