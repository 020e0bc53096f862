OTA loop gain in the auto-zero phase
.include ../../circuit/ota.spice
.include ../../circuit/bias.spice

vdd vdd 0 {vdd}
iref vdd ibias 10u
vcm vcm 0 0.6
xbias ibias vcm vx idac vbn vbnc vbcn vbp vbpf vbpc vrz vdd 0 bias
vdac idac 0 0.6
xota vx inn out trima trimb vbn vbcn vbp vbpf vbpc vrz vdd 0 ota

* auto-zero load: 1 pF at OUT, C_X behind S3
cload out 0 1p
rs3 out x 400
cx x 0 3.6p

* loop broken at the inverting gate, closed at DC
vinj inn x dc 0 ac 1

.control
set num_threads=1
option reltol=1e-4
op
let ivdd = -i(vdd)
let iota = abs(@n.xota.xm3.nsg13_lv_pmos[ids]) + abs(@n.xota.xm4.nsg13_lv_pmos[ids]) + abs(@n.xota.xm7.nsg13_lv_pmos[ids])
let gm6 = @n.xota.xm6.nsg13_lv_nmos[gm]
let rz = 1/@n.xota.xmz.nsg13_lv_nmos[gds]
let rz_gm6 = rz*gm6
let vx_v = v(vx)
let idac_ua = i(vdac)*1e6
let ibias_ua = (ivdd - iota - idac_ua*1e-6)*1e6
let iota_ua = iota*1e6
let gm1 = @n.xota.xm1.nsg13_lv_nmos[gm]
print vx_v iota_ua ibias_ua idac_ua rz rz_gm6 gm1 gm6

ac dec 40 1 10g
let t = -v(x)/v(inn)
let tdb = db(t)
let tph = cph(t)*180/pi
meas ac dc_gain_db find tdb at=10
meas ac gbw_hz when tdb=0
meas ac ph_c find tph when tdb=0
let pm = 180 + ph_c
print pm
.endc
.end
