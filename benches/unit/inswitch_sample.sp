Input switch sampling, join and calibration short

.include ../../circuit/tgate.spice
.include ../../circuit/inswitch.spice
.include ../../circuit/clkgen.spice

Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 20n 1n 1n 999n 2u)
Xclk clk phi1 phi1b phi1e phi1eb phi2 phi2b hold holdb vdd 0 clkgen
Vcal_on cal_on 0 {vdd}

* 20 mV differential about the corner's common mode, through the specified 1 kOhm
Vp srcp 0 {vin_cm + 10m}
Vn srcn 0 {vin_cm - 10m}
Rp srcp inp 1k
Rn srcn inn 1k
Rp2 srcp inp2 1k
Rn2 srcn inn2 1k

* normal sampling onto Cs, top plates held at the OTA input common mode
Xsw inp inn botp botn phi1 phi1b phi2 phi2b 0 vdd 0 inswitch
Cp botp vx 3.2p
Cn botn vx 3.2p
Vvx vx 0 0.8

* calibration: both plates take INN
Xsc inp2 inn2 botp2 botn2 phi1 phi1b phi2 phi2b cal_on vdd 0 inswitch
Cp2 botp2 vx 3.2p
Cn2 botn2 vx 3.2p

.options method=gear
.tran 0.5n 1.4u 0 0.5n

.control
set num_threads=1
run
let half = {vdd}/2
meas tran t_end1 when v(phi1)=half fall=1
meas tran t_mid2 when v(phi2)=half rise=1
let t_sample = t_end1 - 2n
let t_join = t_mid2 + 300n
let err_p = v(botp) - v(inp)
let err_n = v(botn) - v(inn)
let pair = v(botp) - v(botn)
let pair_short = v(botp2) - v(botn2)
let err_short = v(botp2) - v(inn2)
meas tran d_sample_p find err_p at=t_sample
meas tran d_sample_n find err_n at=t_sample
meas tran d_pair find pair at=t_sample
meas tran d_join find pair at=t_join
meas tran d_short find pair_short at=t_sample
meas tran d_short_inn find err_short at=t_sample

* Time constant of the join, from the 1/e point of the differential after phi2 rises.
meas tran d_start find pair at=t_mid2
let d_e = d_start / exp(1)
meas tran t_e when pair=d_e fall=1 td=t_mid2
let sample_error_uv = max(abs(d_sample_p), abs(d_sample_n)) * 1e6
let pair_mv = d_pair * 1e3
let join_residue_uv = abs(d_join) * 1e6
let short_uv = abs(d_short) * 1e6
let join_tau_ns = (t_e - t_mid2) * 1e9
print sample_error_uv pair_mv join_residue_uv short_uv join_tau_ns
.endc
.end
