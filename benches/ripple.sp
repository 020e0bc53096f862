Cutazi supply ripple: 10 mV of sine on VDD at gain 16 and gain 4, OUT at the end of each phi2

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
* Gain 4 at 2.23 MHz follows from phase 21, with phase 20 its reference. Referred to the input it
* is the worst case of the folded OTA, whose output source turns a supply move into a current at
* OUT: the larger loop gain at gain 4 does not make up for the gain of 4 against 16.
Bvdd vdd 0 v={vdd}*min(time/0.1u, 1) + {ripple_peak} * (burst(8.75u, 730k, 9) + burst(24.75u, 2.23meg, 27)
+ + burst(42.75u, 2.23meg, 27))

Vcal cal 0 0

* gain 16 at +9 mV (half of full scale), then gain 4 at +37.5 mV. Both move 300 ns into the phi2
* of phase 18, after the sine has stopped; phase 19 settles.
Vrange range 0 pwl(0 {vdd} 37.8u {vdd} 37.801u 0)
Vinp inp_source 0 pwl(0 {vin_cm+4.5m} 37.8u {vin_cm+4.5m} 37.801u {vin_cm+18.75m})
Vinn inn_source 0 pwl(0 {vin_cm-4.5m} 37.8u {vin_cm-4.5m} 37.801u {vin_cm-18.75m})


.control
set num_threads=1
set xtrtol=7
option klu
save v(out) v(vcm) v(clk) v(vdd)
* The 10 ns step limit keeps 45 points in a cycle of 2.23 MHz, where the default of 20 ns
* leaves the sine's record 1 % off between points.
tran 20n 55u 0 10n uic
set wr_singlescale
set wr_vecnames
wrdata ripple.txt v(out) v(vcm) v(clk) v(vdd)
.endc
.end
