Calibration logic in d_cosim against an ideal comparator and DAC

.include ../../circuit/logic.spice

vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 1u 1n 1n 999n 2u)
vrst rst_n 0 pwl(0 0 2.5u 0 2.501u {vdd})
vcal cal 0 pwl(0 0 6.3u 0 6.301u {vdd} 10.3u {vdd} 10.301u 0 206.3u 0 206.301u {vdd} 210.3u {vdd} 210.301u 0)
vrange range 0 0
vload trim_load 0 pwl(0 0 400u 0 400.001u {vdd} 404u {vdd} 404.001u 0)
vti0 trim_in0 0 {vdd}
vti1 trim_in1 0 0
vti2 trim_in2 0 {vdd}
vti3 trim_in3 0 0
vti4 trim_in4 0 {vdd}
vti5 trim_in5 0 0

* ideal plant in code units
* OUT - VCM falls as the code rises and the latch has 3.2 LSB of offset, so the first search
* ends near 43 and the second near 37. The second calibration runs into the top rail.
bcode code 0 v = (v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3) + 16*v(trim4) + 32*v(trim5)) / {vdd}
btarget target 0 v = time < 200u ? 40.3 : 70.4
bq q 0 v = {vdd} * ((v(swap) > {vdd}/2 ? v(code) - v(target) : v(target) - v(code)) + 3.2 > 0 ? 1 : 0)

xlogic clk rst_n cal range q trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5 trim_load
+ trim0 trim1 trim2 trim3 trim4 trim5 g16 short swap en
+ trim_out0 trim_out1 trim_out2 trim_out3 trim_out4 trim_out5 cal_done cal_clip vdd 0 logic

.control
set num_threads=1
tran 10n 410u
let held = (v(trim_out0) + 2*v(trim_out1) + 4*v(trim_out2) + 8*v(trim_out3) + 16*v(trim_out4) + 32*v(trim_out5)) / vdd
meas tran code_mid find v(code) at=198u
meas tran held_first find held at=199u
meas tran clip_first find v(cal_clip) at=199u
meas tran held_second find held at=399u
meas tran clip_second find v(cal_clip) at=399u
meas tran held_load find held at=408u
meas tran done_rise when v(cal_done)=0.6 rise=1
meas tran cal_start when v(en)=0.6 rise=1
let periods = (done_rise - cal_start) / 2u
echo "code_first = $&held_first"
echo "code_second = $&held_second"
echo "code_loaded = $&held_load"
echo "clip_first_v = $&clip_first"
echo "clip_second_v = $&clip_second"
echo "cal_periods = $&periods"
.endc
.end
