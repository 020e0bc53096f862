Latch trip point from a 0.1 mV staircase on OUT, both swap states

.include ../../circuit/latch.spice

vdd vdd 0 {vdd}
vvcm vcm 0 0.6

* staircase of 0.1 mV a strobe from -5 to +5 mV, once with swap low and once with swap high
* The clock runs at 10 MHz here to keep the run short. The hold caps settle in a few ns.
bout out 0 v = 0.6 - 5m + 0.1m * floor((time - 10.1u * floor(time / 10.1u)) / 100n)
vphi1 phi1 0 pulse(0 {vdd} 50n 100p 100p 48n 100n)
vhold hold 0 pulse(0 {vdd} 2n 100p 100p 45n 100n)
vholdb holdb 0 pulse({vdd} 0 2n 100p 100p 45n 100n)
ven en 0 {vdd}
vswap swap 0 pwl(0 0 10.1u 0 10.101u {vdd})

xl out vcm hold holdb phi1 en swap q vdd 0 latch

.control
set num_threads=1
option method=gear reltol=1e-4
tran 0.2n 20.2u
meas tran t_up when v(q)=0.54 rise=1 from=0.3u to=10.1u
meas tran t_down when v(q)=0.54 fall=1 from=10.4u to=20.2u
let step_up = floor(t_up / 100n)
let step_down = floor((t_down - 10.1u) / 100n)
let offset_mv = -5 + 0.1 * step_up - 0.05
let offset_swapped_mv = -5 + 0.1 * step_down - 0.05
let residual_mv = (offset_mv + offset_swapped_mv) / 2
echo "offset_mv = $&offset_mv"
echo "offset_swapped_mv = $&offset_swapped_mv"
echo "residual_mv = $&residual_mv"
.endc
.end
