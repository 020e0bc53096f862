Cutazi supply current in normal operation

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
Vinp inp_source 0 {vin_cm+5m}
Vinn inn_source 0 {vin_cm-5m}


.control
set num_threads=1
set xtrtol=7
option klu
save i(vdd)
tran 20n 6.6u uic
meas tran idd_avg avg i(vdd) from=4.5u to=6.5u
let idd_ua = -idd_avg*1e6
print idd_ua
.endc
.end
