* Calibration logic: rtl/cal.sv in Icarus through d_cosim, with kit buffers on every output
.subckt logic clk rst_n cal range q trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5 trim_load
+ trim0 trim1 trim2 trim3 trim4 trim5 g16 short swap en
+ trim_out0 trim_out1 trim_out2 trim_out3 trim_out4 trim_out5 cal_done cal_clip vdd vss

* input bridges
* The threshold sits at mid-supply for 1.08 to 1.32 V and the delay is kept short, because
* q is sampled on the same falling edge that ends phi1.
aadc [clk rst_n cal range q trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5 trim_load]
+ [dclk drst_n dcal drange dq dtrim_in0 dtrim_in1 dtrim_in2 dtrim_in3 dtrim_in4 dtrim_in5 dtrim_load]
+ logic_adc
.model logic_adc adc_bridge in_low=0.55 in_high=0.55 rise_delay=10p fall_delay=10p

* search logic
acal [dclk drst_n dcal drange dq dtrim_in0 dtrim_in1 dtrim_in2 dtrim_in3 dtrim_in4 dtrim_in5 dtrim_load]
+ [dtrim0 dtrim1 dtrim2 dtrim3 dtrim4 dtrim5 dg16 dshort dswap den
+ dheld0 dheld1 dheld2 dheld3 dheld4 dheld5 ddone dclip] logic_cal
.model logic_cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal.vvp"]

* output bridges
* The bridge drives only a kit buffer input, and 1.0 V is a valid high for it at every supply.
adac [dtrim0 dtrim1 dtrim2 dtrim3 dtrim4 dtrim5 dg16 dshort dswap den
+ dheld0 dheld1 dheld2 dheld3 dheld4 dheld5 ddone dclip]
+ [atrim0 atrim1 atrim2 atrim3 atrim4 atrim5 ag16 ashort aswap aen
+ aheld0 aheld1 aheld2 aheld3 aheld4 aheld5 adone aclip] logic_dac
.model logic_dac dac_bridge out_low=0 out_high=1.0 out_undef=0.5 t_rise=100p t_fall=100p

* output buffers
xbt0 trim0 atrim0 vdd vss sg13g2_buf_1     ; one DAC bit input
xbt1 trim1 atrim1 vdd vss sg13g2_buf_1     ; one DAC bit input
xbt2 trim2 atrim2 vdd vss sg13g2_buf_1     ; one DAC bit input
xbt3 trim3 atrim3 vdd vss sg13g2_buf_1     ; one DAC bit input
xbt4 trim4 atrim4 vdd vss sg13g2_buf_1     ; one DAC bit input
xbt5 trim5 atrim5 vdd vss sg13g2_buf_1     ; one DAC bit input
xbg g16 ag16 vdd vss sg13g2_buf_2          ; drives the range switch gates
xbs short ashort vdd vss sg13g2_buf_2      ; drives the input short switches
xbw swap aswap vdd vss sg13g2_buf_1        ; latch swap gates only
xbe en aen vdd vss sg13g2_buf_1            ; latch clock gate only
xbh0 trim_out0 aheld0 vdd vss sg13g2_buf_1 ; pin output
xbh1 trim_out1 aheld1 vdd vss sg13g2_buf_1 ; pin output
xbh2 trim_out2 aheld2 vdd vss sg13g2_buf_1 ; pin output
xbh3 trim_out3 aheld3 vdd vss sg13g2_buf_1 ; pin output
xbh4 trim_out4 aheld4 vdd vss sg13g2_buf_1 ; pin output
xbh5 trim_out5 aheld5 vdd vss sg13g2_buf_1 ; pin output
xbd cal_done adone vdd vss sg13g2_buf_1    ; pin output
xbc cal_clip aclip vdd vss sg13g2_buf_1    ; pin output
.ends
