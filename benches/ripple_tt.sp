Cutazi supply and ground ripple at typical: 10 mV of sine on VDD or on VSS, both ranges

.include ../circuit/logic.spice
.include ../circuit/core.spice
.include ../circuit/afe.spice
.include ../circuit/cutazi.spice
.include include/fixture.spice

* Code 29 only sets the DC level of OUT, and each move is measured from the quiet level that it
* gives.
.param trim_code=29
.param ripple_peak=10m

* sine of n whole cycles from phase 0 at t0, so that it stops at a zero crossing
.func burst(t0, f, n) {(time > t0 && time < t0 + n/f) ? sin(2*pi*f*(time - t0)) : 0}

* The IP's VSS pin is its own node. The bench ground stays the reference of the inputs, VCM,
* IBIAS, the clock, the load and every logic pin, so ripple on vss is ground bounce of the IP.
Xdut vdd vss inp inn vcm ibias out clk range cal rst_n
+ trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5 trim_load
+ trim0 trim1 trim2 trim3 trim4 trim5 cal_done cal_clip cutazi

* supply ramps from zero, because the operating point of the switched network is ill-posed
* One behavioural source makes both the ramp and the ripple. A ripple source in series with the
* ramp's source took eight times the Newton iterations for each time point.
* Each window starts 250 ns into the phi1 of its first phase and spans six amplify phases. The
* phase before it is its quiet reference.
* gain 16: VDD 230 kHz from phase 3, VSS 230 kHz, 730 kHz and 2.23 MHz from phases 11, 19 and 27
* gain 4: VDD 230 kHz, 730 kHz and 2.23 MHz from phases 36, 44 and 52, VSS from 60, 68 and 76
Bvdd vdd 0 v={vdd}*min(time/0.1u, 1) + {ripple_peak} * (burst(6.75u, 230k, 3)
+ + burst(72.75u, 230k, 3) + burst(88.75u, 730k, 9) + burst(104.75u, 2.23meg, 27))
Bvss vss 0 v={ripple_peak} * (burst(22.75u, 230k, 3) + burst(38.75u, 730k, 9) + burst(54.75u, 2.23meg, 27)
+ + burst(120.75u, 230k, 3) + burst(136.75u, 730k, 9) + burst(152.75u, 2.23meg, 27))

Vcal cal 0 0

* gain 16 at +9 mV, then gain 4 at +37.5 mV. Both move 300 ns into the phi2 of phase 33, after
* the last gain-16 window has stopped; phase 34 settles and phase 35 is the first reference.
Vrange range 0 pwl(0 {vdd} 67.8u {vdd} 67.801u 0)
Vinp inp_source 0 pwl(0 {vin_cm+4.5m} 67.8u {vin_cm+4.5m} 67.801u {vin_cm+18.75m})
Vinn inn_source 0 pwl(0 {vin_cm-4.5m} 67.8u {vin_cm-4.5m} 67.801u {vin_cm-18.75m})


.control
set num_threads=1
set xtrtol=7
option klu
save v(out) v(vcm) v(clk) v(vdd) v(vss)
* The 10 ns step limit keeps 45 points in a cycle of 2.23 MHz, where the default of 20 ns
* leaves the sine's record 1 % off between points.
tran 20n 165u 0 10n uic
set wr_singlescale
set wr_vecnames
wrdata ripple_tt.txt v(out) v(vcm) v(clk) v(vdd) v(vss)
.endc
.end
