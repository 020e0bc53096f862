OTA loop gain in the amplify phase at gain 4
.include ../../circuit/ota.spice
.include ../../circuit/bias.spice

vdd vdd 0 {vdd}
iref vdd ibias 10u
vcm vcm 0 0.6
xbias ibias vcm vx idac vbn vbnc vbcn vbp vbpf vbpc vrz vdd 0 bias
vdac idac 0 0.6
xota vx inn out trima trimb vbn vbcn vbp vbpf vbpc vrz vdd 0 ota

* feedback network: Cf from OUT, Cs and Cp to ground through S2
cload out 0 1p
cf out x 0.8p
rs2 x xs 500
cs xs 0 3.4p
* DC path only; an inductor, because gate leakage through a large resistor moves X
ldc out x 1e9

vinj inn x dc 0 ac 1

.control
set num_threads=1
option reltol=1e-4
op
ac dec 40 100 10g
let t = -v(x)/v(inn)
let tdb = db(t)
let tph = cph(t)*180/pi
meas ac loop_db find tdb at=1k
meas ac cross_hz when tdb=0
meas ac ph_c find tph when tdb=0
let pm = 180 + ph_c
print pm
.endc
.end
