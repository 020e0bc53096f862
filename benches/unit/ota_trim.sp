OTA trim sensitivity and systematic offset in unity feedback
.include ../../circuit/ota.spice
.include ../../circuit/bias.spice

vdd vdd 0 {vdd}
iref vdd ibias 10u
vcm vcm 0 0.6
xbias ibias vcm vx idac vbn vbnc vbcn vbp vbpf vbpc vrz vdd 0 bias
vdac idac 0 0.6
xota vx inn out trima trimb vbn vbcn vbp vbpf vbpc vrz vdd 0 ota
rs3 out inn 400
cload out 0 1p

* DAC stand-ins, sinking into the trim nodes
itrima trima 0 0
itrimb trimb 0 0

.control
set num_threads=1
option reltol=1e-4
op
alter itrima dc = 100n
op
alter itrima dc = 0
alter itrimb dc = 100n
op
alter itrima dc = 1.2u
alter itrimb dc = 1.2u
op
let offset_uv = (op1.v(inn) - op1.v(vx))*1e6
let trima_uv_per_na = ((op2.v(inn) - op2.v(vx)) - (op1.v(inn) - op1.v(vx)))*1e6/100
let trimb_uv_per_na = ((op3.v(inn) - op3.v(vx)) - (op1.v(inn) - op1.v(vx)))*1e6/100
let trima_v = op1.v(trima)
let trimb_v = op1.v(trimb)
let trim_fs_v = op4.v(trima)
print offset_uv trima_uv_per_na trimb_uv_per_na trima_v trimb_v trim_fs_v
.endc
.end
