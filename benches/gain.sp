Cutazi gain error at full scale in both ranges

.include ../circuit/logic.spice
.include ../circuit/core.spice
.include ../circuit/afe.spice
.include ../circuit/cutazi.spice
.include include/harness.spice

.param trim_code=32

* supply ramps from zero, because the operating point of the switched network is ill-posed
Vdd vdd 0 pwl(0 0 0.1u {vdd})
Vcal cal 0 0

* gain 16 for four periods, then gain 4; RANGE moves in the middle of a phi2
Vrange range 0 pwl(0 {vdd} 8u {vdd} 8.001u 0)

* +FS, -FS at gain 16, then +FS, -FS at gain 4; inputs move only in phi2
Vinp inp_source 0 pwl(0 {vin_cm+9m} 4u {vin_cm+9m} 4.001u {vin_cm-9m}
+ 8u {vin_cm-9m} 8.001u {vin_cm+37.5m} 12u {vin_cm+37.5m} 12.001u {vin_cm-37.5m})
Vinn inn_source 0 pwl(0 {vin_cm-9m} 4u {vin_cm-9m} 4.001u {vin_cm+9m}
+ 8u {vin_cm+9m} 8.001u {vin_cm-37.5m} 12u {vin_cm-37.5m} 12.001u {vin_cm+37.5m})


.control
set num_threads=1
set xtrtol=7
option klu
save v(out) v(vcm) v(clk)
tran 20n 16.6u uic
set wr_singlescale
set wr_vecnames
wrdata gain.txt v(out) v(vcm) v(clk)
.endc
.end
