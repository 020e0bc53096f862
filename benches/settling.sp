Cutazi settling of a full-scale step at gain 16

.include ../circuit/logic.spice
.include ../circuit/core.spice
.include ../circuit/afe.spice
.include ../circuit/cutazi.spice
.include include/harness.spice

.param trim_code=32

* supply ramps from zero, because the operating point of the switched network is ill-posed
Vdd vdd 0 pwl(0 0 0.1u {vdd})
Vcal cal 0 0
Vrange range 0 {vdd}

* OUT starts each phi2 from VX, so every phase steps from VX to the input's level
Vinp inp_source 0 pwl(0 {vin_cm+9m} 2u {vin_cm+9m} 2.001u {vin_cm-9m} 4u {vin_cm-9m}
+ 4.001u {vin_cm+9m} 6u {vin_cm+9m} 6.001u {vin_cm-9m})
Vinn inn_source 0 pwl(0 {vin_cm-9m} 2u {vin_cm-9m} 2.001u {vin_cm+9m} 4u {vin_cm+9m}
+ 4.001u {vin_cm-9m} 6u {vin_cm-9m} 6.001u {vin_cm+9m})


.control
set num_threads=1
set xtrtol=7
option klu
save v(out) v(clk)
tran 1n 8.6u 0 2n uic
set wr_singlescale
set wr_vecnames
wrdata settling.txt v(out) v(clk)
.endc
.end
