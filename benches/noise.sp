Cutazi input-referred noise at gain 16, an estimate from .noise

.include ../circuit/core.spice
.include ../circuit/afe.spice
.include include/static_phases.spice

.param phase1=1
.param gain16=1

* The bench's own source impedances are noiseless, so the figure is the IP's own noise.
Vdd vdd 0 {vdd}
Vcm vcm_source 0 0.6
Rcm vcm_source vcm 100 noisy=0
Cvcm vcm 0 10p ; VCM decoupling beside the 100 Ohm source, as on the die and board
Ibias 0 ibias 10u
Vinp inp_source 0 {vin_cm}
Vinn inn_source 0 dc {vin_cm} ac 1
Rinp inp_source inp 1k noisy=0
Rinn inn_source inn 1k noisy=0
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

* 1 TOhm from every node to ground: with it the DC operating point converges in gmin stepping
* at ss_cold (doc/design_notes.rst); it is open at every frequency of the sweep.
.option rshunt=1e12

* X and the joined input plates have no DC path in the amplify phase. These inductors give them
* the operating point that auto-zero leaves, and are open in the band (6e13 Ohm at 10 Hz) and
* silent. 1 TOhm resistors in their place, beside rshunt, left X 0.3 V from OUT at ss_hot.
Ldcx xafe.xcore.x out 1e12
Ldcy xafe.xcore.y xafe.vx 1e12
Ldcp xafe.botp inp_source 1e12
Ldcn xafe.botn inn_source 1e12

* Charge that phi1 leaves on X, referred to the input: Cs holds botp against X, and Cf with the
* wiring holds X alone, so X counts (Cs + Cf + Cp) / Cs = 1.125 times. Y mirrors it.
Bheld held 0 v=1.125*(v(xafe.xcore.x)-v(xafe.xcore.y))-(v(xafe.botp)-v(xafe.botn))

* ngspice has no periodic noise analysis. Each term is the noise of one phase held
* static, integrated from 50 kHz, below which auto-zero removes the OTA's own noise,
* to 10 GHz, and the terms add in power.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* auto-zero phase: OTA, S3, S3b and the sampling switches, as held when phi1 ends
alterparam phase1=1
reset
op
print v(vdd) v(xafe.phi1) v(xafe.phi1e) v(xafe.phi2) v(xafe.hold) v(xafe.rjoin) v(xafe.rhold)
let vdd_op = v(vdd)
let ok = v(xafe.phi1) gt 0.9*vdd_op and v(xafe.phi1e) gt 0.9*vdd_op and v(xafe.phi2) lt 0.1*vdd_op and v(xafe.rhold) gt 0.9*vdd_op
set sampled_ok = $&ok
noise v(held) vinn dec 20 50k 10g
set sampled = $&onoise_total
setplot previous
wrdata noise_sampled.txt onoise_spectrum
setplot next

* amplify phase: OTA noise at OUT, held by the next stage at the end of phi2
alterparam phase1=0
reset
op
print v(vdd) v(xafe.phi1) v(xafe.phi1e) v(xafe.phi2) v(xafe.hold) v(xafe.rjoin) v(xafe.rhold)
let vdd_op = v(vdd)
let ok = v(xafe.phi1) lt 0.1*vdd_op and v(xafe.phi1e) lt 0.1*vdd_op and v(xafe.phi2) gt 0.9*vdd_op and v(xafe.rhold) gt 0.9*vdd_op
set amplify_ok = $&ok
noise v(out, vcm) vinn dec 20 50k 10g
set amplify_out = $&onoise_total
setplot previous
wrdata noise_amplify.txt onoise_spectrum
setplot next

* A phase line that is not where the held CLK puts it leaves the figure unprinted, so the row
* fails rather than reading another phase.
let sampled_uvrms = $sampled*1e6
let amplify_uvrms = $amplify_out/16*1e6
let input_g16_uvrms = sqrt(sampled_uvrms^2 + amplify_uvrms^2)
print sampled_uvrms
print amplify_uvrms
let phases_ok = $sampled_ok * $amplify_ok
if phases_ok gt 0.5
  print input_g16_uvrms
else
  echo "phase lines at the operating point are not those of the held CLK"
end
.endc
.end
