Core switch on-resistance: S3, S4 and S5

.include ../../circuit/tgate.spice

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Venb enb 0 0
Vs s 0 0.6
Vd3 s b3 5m
Vd4 s b4 5m
Vd5 s b5 5m

XS3 s b3 en enb vdd 0 tgate wn=16u wp=16u l=0.13u
XS4 s b4 en enb vdd 0 tgate wn=8u wp=16u l=0.13u
XS5 s b5 en enb vdd 0 tgate wn=12u wp=16u l=0.13u

.control
set num_threads=1
dc Vs 0.3 0.9 0.005
let r3 = 5m / (-i(Vd3))
let r4 = 5m / (-i(Vd4))
let r5 = 5m / (-i(Vd5))
meas dc s3_ron_075 find r3 at=0.75
meas dc s3_ron_080 find r3 at=0.8
meas dc s3_ron_085 find r3 at=0.85
meas dc s4_ron_060 find r4 at=0.6
meas dc s5_ron_max max r5 from=0.3 to=0.9
meas dc s5_ron_max_at max_at r5 from=0.3 to=0.9

* S3 pole with the summing node load
let s3_pole_mhz = 1 / (2 * pi * s3_ron_080 * 3.6p) / 1e6
print s3_pole_mhz
.endc
.end
