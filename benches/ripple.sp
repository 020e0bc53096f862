Cutazi supply ripple: 10 mV of sine on VDD at gain 16, OUT at the end of each phi2

.include ../circuit/logic.spice
.include ../circuit/core.spice
.include ../circuit/afe.spice
.include ../circuit/cutazi.spice
.include include/harness.spice

* Code 29 only sets the DC level of OUT, and each move is measured from the quiet level that it
* gives, so the code need not be the one that calibration finds at the corner.
.param trim_code=29
.param ripple_peak=10m

* sine of n whole cycles from phase 0 at t0, so that it stops at a zero crossing
.func burst(t0, f, n) {(time > t0 && time < t0 + n/f) ? sin(2*pi*f*(time - t0)) : 0}

* supply ramps from zero, because the operating point of the switched network is ill-posed
* One behavioural source makes both the ramp and the ripple. A ripple source in series with the
* ramp's source took eight times the Newton iterations for each time point.
* The 730 kHz window starts 250 ns into the phi1 of phase 4, and the 2.23 MHz window 250 ns into
* that of phase 12. Each spans six amplify phases, and phases 3 and 11 are their quiet references.
* The first window waits for phase 4, because at ss_hot OUT at the end of phase 2 was still 345 uV
* short of its settled level, and 11 uV at phase 3.
Bvdd vdd 0 v={vdd}*min(time/0.1u, 1) + {ripple_peak} * (burst(8.75u, 730k, 9) + burst(24.75u, 2.23meg, 27))

Vcal cal 0 0
Vrange range 0 {vdd}

* +9 mV, half of full scale at gain 16
Vinp inp_source 0 {vin_cm+4.5m}
Vinn inn_source 0 {vin_cm-4.5m}


.control
set num_threads=1
set xtrtol=7
option klu
save v(out) v(vcm) v(clk) v(vdd)
* The 10 ns step limit keeps 45 points in a cycle of 2.23 MHz, where the default of 20 ns
* leaves the sine's record 1 % off between points.
tran 20n 37u 0 10n uic
set wr_singlescale
set wr_vecnames
wrdata ripple.txt v(out) v(vcm) v(clk) v(vdd)
.endc
.end
