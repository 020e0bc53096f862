Cutazi trim DAC reference loop (diff, follower, gref) in phi2

.include ../circuit/core.spice
.include ../circuit/afe.spice
.include include/static_phases.spice

* CLK held low for the AC runs, so the DAC steers its cells as in every phi2; trim at mid-scale
.param phase1=1
.param gain16=1

Vdd vdd 0 {vdd}
Vcm vcm_source 0 0.6
Rcm vcm_source vcm 100
Cvcm vcm 0 10p ; VCM decoupling beside the 100 Ohm source, as on the die and board
Ibias 0 ibias 10u
Vinp inp_source 0 {vin_cm}
Vinn inn_source 0 {vin_cm}
Rinp inp_source inp 1k
Rinn inn_source inn 1k
Cload out 0 1p

Vclk clk 0 {vdd*phase1}
Vg16 g16 0 {vdd*gain16}
Vshort short 0 0
Vswap swap 0 0
Ven en 0 0
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Vt5 t5 0 {vdd}

Xafe vdd 0 inp inn vcm ibias out out clk g16 short swap en t0 t1 t2 t3 t4 t5 q afe

* 1 TOhm from every node to ground, as in the loop bench, for the operating point at ss_cold
.option rshunt=1e12

* X and the joined input plates have no DC path in phi2; see benches/loop.sp
Ldcx xafe.xcore.x out 1e12
Ldcy xafe.xcore.y xafe.vx 1e12
Ldcp xafe.botp inp_source 1e12
Ldcn xafe.botn inn_source 1e12

* The loop runs through diff and gref only, inside the DAC. A current is injected into each node
* in turn, and measure.post reduces the two runs to the loop's return ratio at those nodes.
Idiff 0 xafe.xdac.diff dc 0 ac 1
Igref 0 xafe.xdac.gref dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The phi2 state is reached from the auto-zero one with alter and no reset: from scratch its
* operating point failed at ss_cold once the compensation grew to 4 pF.
alterparam phase1=1
reset
op
alter vclk dc=0
op
print v(vdd) v(xafe.phi1) v(xafe.phi1e) v(xafe.phi2) v(xafe.hold) v(xafe.rjoin) v(xafe.rhold) > dac_loop_phases.txt

alter idiff acmag=1
alter igref acmag=0
ac dec 20 10 10g
let re_d = real(v(xafe.xdac.diff))
let im_d = imag(v(xafe.xdac.diff))
let re_g = real(v(xafe.xdac.gref))
let im_g = imag(v(xafe.xdac.gref))
wrdata dac_loop_diff.txt re_d im_d re_g im_g

alter idiff acmag=0
alter igref acmag=1
ac dec 20 10 10g
let re_d = real(v(xafe.xdac.diff))
let im_d = imag(v(xafe.xdac.diff))
let re_g = real(v(xafe.xdac.gref))
let im_g = imag(v(xafe.xdac.gref))
wrdata dac_loop_gref.txt re_d im_d re_g im_g
.endc
.end
