Cutazi range change from gain 16 to gain 4: the range lines against phi2, and OUT at the end of phi2

.include ../circuit/logic.spice
.include ../circuit/core.spice
.include ../circuit/afe.spice
.include ../circuit/cutazi.spice
.include include/harness.spice

.param trim_code=32

* supply ramps from zero, because the operating point of the switched network is ill-posed
Vdd vdd 0 pwl(0 0 0.1u {vdd})
Vcal cal 0 0

* RANGE falls in the middle of the phi2 from 7.5 to 8.5 us, so g16 falls at the CLK edge of 8.5 us
Vrange range 0 pwl(0 {vdd} 8u {vdd} 8.001u 0)

* -FS at gain 16 in that phi2, the gain deck's third phase
Vinp inp_source 0 pwl(0 {vin_cm+9m} 4u {vin_cm+9m} 4.001u {vin_cm-9m})
Vinn inn_source 0 pwl(0 {vin_cm-9m} 4u {vin_cm-9m} 4.001u {vin_cm+9m})

.control
set num_threads=1
set xtrtol=7
tran 20n 9.6u uic
set wr_singlescale
set wr_vecnames
wrdata range_edge.txt v(out) v(clk) v(xdut.g16) v(xdut.xafe.phi1) v(xdut.xafe.phi2)
+ v(xdut.xafe.rjoin) v(xdut.xafe.rjoinb) v(xdut.xafe.rhold) v(xdut.xafe.rholdb)
.endc
.end
