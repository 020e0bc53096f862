Latch decisions at +-0.3 mV on OUT, both swap states

.include ../../circuit/latch.spice

vdd vdd 0 {vdd}
vvcm vcm 0 0.6

* OUT steps to a new offset at the start of each phi2, through 1 kOhm and 1 pF
* The first period sets the latch with 20 mV, then the order is +0.3, -0.3, +0.3, -0.3 mV with
* swap low and the same four with swap high.
vout outs 0 pwl(0 0.62
+ 2.0u 0.62 2.001u 0.6003 4.0u 0.6003 4.001u 0.5997 6.0u 0.5997 6.001u 0.6003
+ 8.0u 0.6003 8.001u 0.5997 10.0u 0.5997 10.001u 0.6003 12.0u 0.6003 12.001u 0.5997
+ 14.0u 0.5997 14.001u 0.6003 16.0u 0.6003 16.001u 0.5997)
rout outs out 1k
cout out 0 1p

* phases
* CLK is high in the second half of each period. hold falls 10 ns before phi1 rises.
vphi1 phi1 0 pulse(0 {vdd} 1.005u 100p 100p 0.99u 2u)
vhold hold 0 pulse(0 {vdd} 0.01u 100p 100p 0.98u 2u)
vholdb holdb 0 pulse({vdd} 0 0.01u 100p 100p 0.98u 2u)
ven en 0 {vdd}
vswap swap 0 pwl(0 0 10.0u 0 10.001u {vdd})

xl out vcm hold holdb phi1 en swap q vdd 0 latch
bfirst first 0 v = min(v(xl.xo), v(xl.yo))


.control
set num_threads=1
option method=gear reltol=1e-4
tran 0.1n 18u
let half = vecmax(v(vdd)) / 2
meas tran q1 find v(q) at=3.99u
meas tran q2 find v(q) at=5.99u
meas tran q3 find v(q) at=7.99u
meas tran q4 find v(q) at=9.99u
meas tran q5 find v(q) at=11.99u
meas tran q6 find v(q) at=13.99u
meas tran q7 find v(q) at=15.99u
meas tran q8 find v(q) at=17.99u
meas tran t1 trig v(phi1) val=0.54 rise=2 targ v(first) val=0.54 fall=2
meas tran t2 trig v(phi1) val=0.54 rise=3 targ v(first) val=0.54 fall=3
meas tran t3 trig v(phi1) val=0.54 rise=4 targ v(first) val=0.54 fall=4
meas tran t4 trig v(phi1) val=0.54 rise=5 targ v(first) val=0.54 fall=5
meas tran t5 trig v(phi1) val=0.54 rise=6 targ v(first) val=0.54 fall=6
meas tran t6 trig v(phi1) val=0.54 rise=7 targ v(first) val=0.54 fall=7
meas tran t7 trig v(phi1) val=0.54 rise=8 targ v(first) val=0.54 fall=8
meas tran t8 trig v(phi1) val=0.54 rise=9 targ v(first) val=0.54 fall=9
* kick-back: OUT against its own source in the phi1 of the second period, where the latch
* fires and the source holds still
let kick = abs(v(out) - v(outs)) * 1e6
meas tran kick_uv max kick from=2.9u to=3.99u
* expected decisions: high for +0.3 mV with swap low and for -0.3 mV with swap high
let wrong = 0
let wrong = wrong + abs((q1 gt half) - 1)
let wrong = wrong + abs((q2 gt half) - 0)
let wrong = wrong + abs((q3 gt half) - 1)
let wrong = wrong + abs((q4 gt half) - 0)
let wrong = wrong + abs((q5 gt half) - 0)
let wrong = wrong + abs((q6 gt half) - 1)
let wrong = wrong + abs((q7 gt half) - 0)
let wrong = wrong + abs((q8 gt half) - 1)
let tv = vector(8)
let tv[0] = t1
let tv[1] = t2
let tv[2] = t3
let tv[3] = t4
let tv[4] = t5
let tv[5] = t6
let tv[6] = t7
let tv[7] = t8
let tns = vecmax(tv) * 1e9
echo "wrong_decisions = $&wrong"
echo "resolve_ns = $&tns"
.endc
.end
