VX recovery after a charge-sharing step
.include ../../circuit/ota.spice
.include ../../circuit/bias.spice

vdd vdd 0 {vdd}
iref vdd ibias 10u
xbias ibias vcm vx idac vbn vbnc vbcn vbp vbpf vbpc vrz vdd 0 bias
rdac idac 0 60k
xota vx inn out trima trimb vbn vbcn vbp vbpf vbpc vrz vdd 0 ota
rs3 out inn 400
cload out 0 1p

* 3 pF held 0.2 V above VX, then switched onto VX at 5 us
* VX sits at VCM, so a dump held at VCM would make no step.
vcm vcm 0 0.6
vlevel level 0 0.8
vhold hold 0 pwl 0 1.2 4.9u 1.2 4.91u 0
vshare share 0 pwl 0 0 5u 0 5.01u 1.2
shold cd level hold 0 switch
sshare cd vx share 0 switch
cdump cd 0 3p
.model switch sw vt=0.6 vh=0.1 ron=400 roff=1e12

.control
set num_threads=1
option reltol=1e-4 method=gear
tran 2n 12u
meas tran vx_before find v(vx) at=4.9u
meas tran vx_final find v(vx) at=12u
meas tran vx_peak max v(vx) from=5u to=12u
let deviation = abs(v(vx) - vx_final)
meas tran settled_at when deviation=1m cross=last
let vx_settle_ns = (settled_at - 5u)*1e9
let vx_step_mv = (vx_peak - vx_before)*1e3
print vx_settle_ns vx_step_mv
.endc
.end
