Cutazi start-up from a supply ramp of 1 us and of 10 us

.include ../circuit/logic.spice
.include ../circuit/core.spice
.include ../circuit/afe.spice
.include ../circuit/cutazi.spice
.include include/clock.spice

.param tramp=1u
.param trim_code=32

* supply ramp from zero; measure.startup runs the deck with tramp of 1 us and 10 us
Vdd vdd 0 pwl(0 0 {tramp} {vdd})

* references and source impedances
Vcm vcm_source 0 0.6
Rcm vcm_source vcm 100
Cvcm vcm 0 10p ; VCM decoupling beside the 100 Ohm source, as on the die and board
Ibias 0 ibias 10u
Rinp inp_source inp 1k
Rinn inn_source inn 1k
Vinp inp_source 0 {vin_cm+5m}
Vinn inn_source 0 {vin_cm-5m}
Cload out 0 1p

* digital inputs follow the supply
Xclk clock 0 clock high=1
Bclk clk 0 v=v(vdd)*v(clock)
Vrstn reset 0 pwl(0 0 {tramp+0.3u} 0 {tramp+0.301u} 1)
Brst rst_n 0 v=v(vdd)*v(reset)
Vload load 0 pwl(0 0 {tramp+0.4u} 0 {tramp+0.401u} 1 {tramp+2.9u} 1 {tramp+2.901u} 0)
Btload trim_load 0 v=v(vdd)*v(load)
Brange range 0 v=v(vdd)
Vcal cal 0 0
Bti0 trim_in0 0 v=0
Bti1 trim_in1 0 v=0
Bti2 trim_in2 0 v=0
Bti3 trim_in3 0 v=0
Bti4 trim_in4 0 v=0
Bti5 trim_in5 0 v=v(vdd)

Xdut vdd 0 inp inn vcm ibias out clk range cal rst_n
+ trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5 trim_load
+ trim0 trim1 trim2 trim3 trim4 trim5 cal_done cal_clip cutazi

* only what measure.startup reads: the bias nodes, one DAC unit cell's drain current and the output.
* The DAC comes from its schematic and keeps its device names in the runs; only the extracted
* core's devices are renumbered.
.save v(out) v(vcm) v(clk) i(vdd)
+ v(xdut.xafe.vbn) v(xdut.xafe.vbnc) v(xdut.xafe.vbcn) v(xdut.xafe.vbp) v(xdut.xafe.vbpf)
+ v(xdut.xafe.vbpc) v(xdut.xafe.vrz) v(xdut.xafe.vx)
+ @n.xdut.xafe.xdac.xc0.nsg13_lv_nmos[ids]
.options klu

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
tran 20n 23u uic
let dac_unit = @n.xdut.xafe.xdac.xc0.nsg13_lv_nmos[ids]
wrdata startup.txt v(out) v(vcm) v(clk) i(vdd) v(xdut.xafe.vbn) v(xdut.xafe.vbnc) v(xdut.xafe.vbcn) v(xdut.xafe.vbp) v(xdut.xafe.vbpf) v(xdut.xafe.vbpc) v(xdut.xafe.vrz) v(xdut.xafe.vx) dac_unit
.endc
.end
