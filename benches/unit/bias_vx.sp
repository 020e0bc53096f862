VX recovery after a charge-sharing step
.include ../../circuit/ota.spice
.include ../../circuit/bias.spice

vdd vdd 0 {vdd}
iref vdd ibias 10u
xbias ibias vcm vx idac vbn vbnc vbpc vrz vbcn vdd 0 bias
rdac idac 0 60k
xota vx inn out trima trimb vbn vbnc vbpc vrz vbcn vdd 0 ota
rs3 out inn 400
cload out 0 1p

* 3 pF held at VCM, then switched onto VX at 5 us
vcm vcm 0 0.6
vhold hold 0 pwl 0 1.2 4.9u 1.2 4.91u 0
vshare share 0 pwl 0 0 5u 0 5.01u 1.2
shold cd vcm hold 0 switch
sshare cd vx share 0 switch
cdump cd 0 3p
.model switch sw vt=0.6 vh=0.1 ron=400 roff=1e12

.control
set num_threads=1
option reltol=1e-4 method=gear
tran 2n 12u
meas tran vx_before find v(vx) at=4.9u
meas tran vx_final find v(vx) at=12u
meas tran vx_dip min v(vx) from=5u to=12u
let deviation = abs(v(vx) - vx_final)
meas tran settled_at when deviation=1m cross=last
let vx_settle_ns = (settled_at - 5u)*1e9
let vx_step_mv = (vx_before - vx_dip)*1e3
print vx_settle_ns vx_step_mv
.endc
.end
