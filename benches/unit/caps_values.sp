Capacitor array values and ratios

.include ../../circuit/caps.spice

* Each copy drives one plate with a 1 V AC source at half the supply and reads the current into
* the plate across it.
Xsp p1 x1 0 0 0 0 0 0 0 0 caps
Vsp_d p1 0 dc {vdd/2} ac 1
Vsp_s x1 0 0

Xfx 0 x2 p2 0 0 0 0 0 0 0 caps
Vfx_d p2 0 dc {vdd/2} ac 1
Vfx_s x2 0 0

Xfe 0 0 0 x3 p3 0 0 0 0 0 caps
Vfe_d p3 0 dc {vdd/2} ac 1
Vfe_s x3 0 0

Xsn 0 0 0 0 0 p4 x4 0 0 0 caps
Vsn_d p4 0 dc {vdd/2} ac 1
Vsn_s x4 0 0

Xfy 0 0 0 0 0 0 x5 0 p5 0 caps
Vfy_d p5 0 dc {vdd/2} ac 1
Vfy_s x5 0 0

Xye 0 0 0 0 0 0 0 x6 p6 0 caps
Vye_d p6 0 dc {vdd/2} ac 1
Vye_s x6 0 0

.control
set num_threads=1
ac lin 1 1meg 1meg
let w = 2 * pi * 1e6
let csp_ff = mag(i(Vsp_s)) / w * 1e15
let cfx_ff = mag(i(Vfx_s)) / w * 1e15
let cfx_extra_ff = mag(i(Vfe_s)) / w * 1e15
let csn_ff = mag(i(Vsn_s)) / w * 1e15
let cfy_ff = mag(i(Vfy_s)) / w * 1e15
let cfy_extra_ff = mag(i(Vye_s)) / w * 1e15
let ratio_g16 = csp_ff / cfx_ff
let ratio_g4 = csp_ff / (cfx_ff + cfx_extra_ff)
let csn_over_csp = csn_ff / csp_ff
let cfy_over_cfx = (cfy_ff + cfy_extra_ff) / (cfx_ff + cfx_extra_ff)
print csp_ff
print cfx_ff
print cfx_extra_ff
print csn_ff
print cfy_ff
print cfy_extra_ff
print ratio_g16
print ratio_g4
print csn_over_csp
print cfy_over_cfx
.endc
.end
