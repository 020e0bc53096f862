Cutazi core alone: loop gain in the auto-zero phase with 1 pF and the latch at OUT

.include ../circuit/core.spice
.include ../circuit/tgate.spice
.include ../circuit/bias.spice
.include ../circuit/clkgen.spice
.include ../circuit/inswitch.spice
.include ../circuit/dac.spice
.include ../circuit/latch.spice
.include ../circuit/rangectl.spice

.param inject=0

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

* CLK held high is the auto-zero phase; gain 16, trim at mid-scale
Vclk clk 0 {vdd}
Vg16 g16 0 {vdd}
Vshort short 0 0
Vswap swap 0 0
Ven en 0 0
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Vt5 t5 0 {vdd}

* the blocks around the core
Xclk clk phi1 phi1b phi1e phi1eb phi2 phi2b hold holdb vdd 0 clkgen
Xin inp inn botp botn phi1 phi1b phi2 phi2b short vdd 0 inswitch
Xbias ibias vcm vx idac vbn vbnc vbcn vbp vbpf vbpc vrz vdd 0 bias
Xdac t0 t1 t2 t3 t4 t5 phi2 phi2b idac trima trimb vdd 0 dac
Xlatch out vcm hold holdb phi1 en swap q vdd 0 latch
Xrctl g16 phi1 rjoin rjoinb rhold rholdb vdd 0 rangectl
Xcore vdd 0 botp botn out fb vcm vx phi1 phi1b phi1e phi1eb phi2 phi2b rjoin rjoinb rhold rholdb
+ trima trimb vbn vbcn vbp vbpf vbpc vrz core

* loop opened between the OTA output and the feedback switches
Vprobe fb out dc 0 ac {1-inject}
Iprobe 0 fb dc 0 ac {inject}

* The operating point at ss_cold fails in gmin and source stepping with the clock generator and
* the range latch in, so their nodes are set to the state that CLK high and gain 16 give.
.nodeset v(xclk.ckb)=0 v(xclk.ck)={vdd} v(xclk.n2)=0 v(xclk.p2)=0 v(xclk.fb2)=0 v(xclk.n1)={vdd}
+ v(xclk.p1)={vdd} v(xclk.fb1)={vdd}
.nodeset v(phi1)={vdd} v(phi1b)=0 v(phi1e)={vdd} v(phi1eb)=0 v(phi2)=0 v(phi2b)={vdd} v(hold)=0 v(holdb)={vdd}
.nodeset v(xclk.a0)=0 v(xclk.a1)=0 v(xclk.a2)={vdd} v(xclk.e0)=0 v(xclk.e1)=0 v(xclk.e2)={vdd}
+ v(xclk.h0)={vdd} v(xclk.h1)={vdd} v(xclk.h2)=0 v(xclk.b0)={vdd} v(xclk.b1)={vdd} v(xclk.b2)=0
.nodeset v(xrctl.gl)={vdd} v(xrctl.glb)=0 v(rjoin)=0 v(rjoinb)={vdd} v(rhold)={vdd} v(rholdb)=0

.option rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam inject=0
reset
ac dec 20 10 10g
let re_v = real(v(fb))
let im_v = imag(v(fb))
let re_i = real(i(vprobe))
let im_i = imag(i(vprobe))
wrdata core_loop_az_v.txt re_v im_v re_i im_i
alterparam inject=1
reset
ac dec 20 10 10g
let re_v = real(v(fb))
let im_v = imag(v(fb))
let re_i = real(i(vprobe))
let im_i = imag(i(vprobe))
wrdata core_loop_az_i.txt re_v im_v re_i im_i
.endc
.end
