OTA output swing at gain 16 from a DC sweep
.include ../../circuit/ota.spice
.include ../../circuit/bias.spice

vdd vdd 0 {vdd}
iref vdd ibias 10u
vcm vcm 0 0.6
xbias ibias vcm vx idac vbn vbnc vbcn vbp vbpf vbpc vrz vdd 0 bias
vdac idac 0 0.6
xota vx inn out trima trimb vbn vbcn vbp vbpf vbpc vrz vdd 0 ota
cload out 0 1p

* ideal gain-16 feedback around the target level
vtarget target 0 0.6
binn inn 0 v = v(vx) + (v(out) - v(target))/16

.control
set num_threads=1
option reltol=1e-4
dc vtarget 0.05 1.3 0.005
let vid = v(vx) - v(inn)
let gain = abs(deriv(v(out)) / deriv(vid))
let gain_db = db(gain)
meas dc gain_peak_db max gain_db
let threshold = gain_peak_db - 3
meas dc out_low find v(out) when gain_db=$&threshold cross=1
meas dc out_high find v(out) when gain_db=$&threshold cross=last
* the gain at the ends of the specified swing, 0.3 and 0.9 V
meas dc gain_at_0v3_db find gain_db when v(out)=0.3
meas dc gain_at_0v9_db find gain_db when v(out)=0.9
.endc
.end
