Cutazi loop gain in the auto-zero and amplify phases of both ranges

.include ../circuit/core.spice
.include ../circuit/afe.spice
.include include/static_phases.spice

* phase1 = 1 holds the auto-zero phase, 0 the amplify phase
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

* static controls, trim at mid-scale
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

* loop opened between the OTA output and the feedback switches
Vprobe fb out dc 0 ac 1
Iprobe 0 fb dc 0 ac 0

Xafe vdd 0 inp inn vcm ibias out fb clk g16 short swap en t0 t1 t2 t3 t4 t5 q afe

* 1 TOhm from every node to ground: with it the DC operating point converges in gmin stepping
* at ss_cold (doc/design_notes.rst); it is open at every frequency of the sweep.
.option rshunt=1e12

* X and the joined input plates have no DC path in the amplify phase. These inductors give them
* the operating point that auto-zero leaves, and are open in the band (6e13 Ohm at 10 Hz) and
* silent. 1 TOhm resistors in their place, beside rshunt, left X 0.3 V from OUT at ss_hot.
* The plates go to the input sources, which is where S1 leaves them. On VCM they pulled the
* plates off the input level in auto-zero, so S1 carried DC and its Ron was wrong.
Ldcx xafe.xcore.x fb 1e12
Ldcy xafe.xcore.y xafe.vx 1e12
Ldcp xafe.botp inp_source 1e12
Ldcn xafe.botn inn_source 1e12

* Rz gm6 probes. The extracted core renumbers its devices and splits them into fingers, so the
* operating point is read from copies of xm6 and xmz (sizes as in circuit/ota.spice) whose
* terminals follow the core's own nodes. They sit outside the circuit and carry none of its current.
* Node 1 is xota_n1 in the extracted core and xota.n1 in the schematic. ngspice makes an unknown
* node without a word, so each view has its own pair and measure.post takes the one pair whose
* node 1 sits a Vgs above VSS with no drop across Rz.
E6g m6g 0 xafe.xcore.xota_n1 0 1
E6d m6d 0 out 0 1
xm6copy m6d m6g 0 0 sg13_lv_nmos w=16u l=1u ng=16
Ezd mzd 0 xafe.xcore.xota_n1 0 1
Ezg mzg 0 xafe.vrz 0 1
Ezs mzs 0 xafe.xcore.xota_nz 0 1
xmzcopy mzd mzg mzs 0 sg13_lv_nmos w=8u l=1u ng=2

* the same pair on the schematic's node names
E6gs m6gs 0 xafe.xcore.xota.n1 0 1
xm6copys m6d m6gs 0 0 sg13_lv_nmos w=16u l=1u ng=16
Ezds mzds 0 xafe.xcore.xota.n1 0 1
Ezss mzss 0 xafe.xcore.xota.nz 0 1
xmzcopys mzds mzg mzss 0 sg13_lv_nmos w=8u l=1u ng=2

* The anchor capacitors on the input plates left gmin and source stepping without a start at tt and
* ff_cold, so the nodes of the auto-zero loop get their expected levels as a start.
.nodeset v(xafe.botp)={vin_cm} v(xafe.botn)={vin_cm} v(vcm)=0.6 v(xafe.xcore.x)=0.6 v(xafe.xcore.y)=0.6 v(out)=0.6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* auto-zero, gain 16, with Rz times gm6 (gm of the second-stage device, gds of the triode Rz)
alterparam phase1=1
alterparam gain16=1
reset
op
let gm6 = @n.xm6copy.nsg13_lv_nmos[gm]
let gds_z = @n.xmzcopy.nsg13_lv_nmos[gds]
let gm6_s = @n.xm6copys.nsg13_lv_nmos[gm]
let gds_z_s = @n.xmzcopys.nsg13_lv_nmos[gds]
let vdd_op = v(vdd)
let n1 = v(m6g)
let nz = v(mzs)
let n1_s = v(m6gs)
let nz_s = v(mzss)
print gm6 gds_z gm6_s gds_z_s vdd_op n1 nz n1_s nz_s > loop_op.txt
print v(vdd) v(xafe.phi1) v(xafe.phi1e) v(xafe.phi2) v(xafe.hold) v(xafe.rjoin) v(xafe.rhold) > loop_az_phases.txt
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 20 10 10g
let re_v = real(v(fb))
let im_v = imag(v(fb))
let re_i = real(i(vprobe))
let im_i = imag(i(vprobe))
wrdata loop_az_v.txt re_v im_v re_i im_i
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 10 10g
let re_v = real(v(fb))
let im_v = imag(v(fb))
let re_i = real(i(vprobe))
let im_i = imag(i(vprobe))
wrdata loop_az_i.txt re_v im_v re_i im_i

* auto-zero, gain 4
* The three switched Cf units join X, so the loop sees another 0.6 pF behind S3. Taken from the
* gain 16 point without a reset, as the amplify phase at gain 4 is.
alter vg16 dc=0
alter vlatch dc=0
op
print v(vdd) v(xafe.phi1) v(xafe.phi1e) v(xafe.phi2) v(xafe.hold) v(xafe.rjoin) v(xafe.rhold) > loop_az_g4_phases.txt
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 20 10 10g
let re_v = real(v(fb))
let im_v = imag(v(fb))
let re_i = real(i(vprobe))
let im_i = imag(i(vprobe))
wrdata loop_az_g4_v.txt re_v im_v re_i im_i
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 10 10g
let re_v = real(v(fb))
let im_v = imag(v(fb))
let re_i = real(i(vprobe))
let im_i = imag(i(vprobe))
wrdata loop_az_g4_i.txt re_v im_v re_i im_i

* amplify phase, gain 16
* From scratch, so that the clock generator's node starts follow phase1. Reached from the
* auto-zero point with alter, the schematic's phi2 point ran to NaN at ss_cold.
alterparam phase1=0
reset
op
print v(vdd) v(xafe.phi1) v(xafe.phi1e) v(xafe.phi2) v(xafe.hold) v(xafe.rjoin) v(xafe.rhold) > loop_amplify_g16_phases.txt
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 20 10 10g
let re_v = real(v(fb))
let im_v = imag(v(fb))
let re_i = real(i(vprobe))
let im_i = imag(i(vprobe))
wrdata loop_amplify_g16_v.txt re_v im_v re_i im_i
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 10 10g
let re_v = real(v(fb))
let im_v = imag(v(fb))
let re_i = real(i(vprobe))
let im_i = imag(i(vprobe))
wrdata loop_amplify_g16_i.txt re_v im_v re_i im_i

* amplify phase, gain 4
* Taken from the gain 16 state without a reset: from scratch, the operating point ran to NaN at
* ss_cold.
alter vg16 dc=0
alter vlatch dc=0
op
print v(vdd) v(xafe.phi1) v(xafe.phi1e) v(xafe.phi2) v(xafe.hold) v(xafe.rjoin) v(xafe.rhold) > loop_amplify_g4_phases.txt
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 20 10 10g
let re_v = real(v(fb))
let im_v = imag(v(fb))
let re_i = real(i(vprobe))
let im_i = imag(i(vprobe))
wrdata loop_amplify_g4_v.txt re_v im_v re_i im_i
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 10 10g
let re_v = real(v(fb))
let im_v = imag(v(fb))
let re_i = real(i(vprobe))
let im_i = imag(i(vprobe))
wrdata loop_amplify_g4_i.txt re_v im_v re_i im_i
.endc
.end
