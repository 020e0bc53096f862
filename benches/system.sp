Cutazi whole circuit: calibration at the corner, then four levels in each range

* The logic is the short variant that make rtl builds, with two tracking periods and one vote a
* bit, because a transient has no device noise and longer tracking only dithers between two codes.

.include ../build/rtl/logic_short.spice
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

* RANGE falls 300 ns into the phi2 of phase 31
Vrange range 0 pwl(0 {vdd} 63.8u {vdd} 63.801u 0)

* differential input: 10 mV during calibration (the IP shorts its input), then two phases a level
Vdiff diff 0 pwl(0 10m 48u 10m 48.001u 15m 52u 15m 52.001u -15m 56u -15m 56.001u 6m
+ 60u 6m 60.001u -2m 64u -2m 64.001u 60m 68u 60m 68.001u -60m 72u -60m 72.001u 25m 76u 25m 76.001u -8m)

* common mode moves in the phi2 of every odd phase from 25 on
Vcmm cmm 0 pwl(0 0 51.7u 0 51.701u {cm_move} 52.4u {cm_move} 52.401u 0
+ 55.7u 0 55.701u {cm_move} 56.4u {cm_move} 56.401u 0
+ 59.7u 0 59.701u {cm_move} 60.4u {cm_move} 60.401u 0
+ 63.7u 0 63.701u {cm_move} 64.4u {cm_move} 64.401u 0
+ 67.7u 0 67.701u {cm_move} 68.4u {cm_move} 68.401u 0
+ 71.7u 0 71.701u {cm_move} 72.4u {cm_move} 72.401u 0
+ 75.7u 0 75.701u {cm_move} 76.4u {cm_move} 76.401u 0
+ 79.7u 0 79.701u {cm_move} 80.4u {cm_move} 80.401u 0)

Binp inp_source 0 v={vin_cm} + v(cmm) + v(diff)/2
Binn inn_source 0 v={vin_cm} + v(cmm) - v(diff)/2


.control
set num_threads=1
set xtrtol=7
tran 20n 80.6u uic
set wr_singlescale
set wr_vecnames
wrdata system.txt v(out) v(vcm) v(clk) v(cal_done) v(cal_clip) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
.endc
.end
