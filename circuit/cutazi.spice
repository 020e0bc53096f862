* Cutazi top level: analog front end and calibration logic
.subckt cutazi vdd vss inp inn vcm ibias out clk range cal rst_n
+ trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5 trim_load
+ trim0 trim1 trim2 trim3 trim4 trim5 cal_done cal_clip

Xlogic clk rst_n cal range q trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5 trim_load
+ t0 t1 t2 t3 t4 t5 g16 short swap en trim0 trim1 trim2 trim3 trim4 trim5 cal_done cal_clip
+ vdd vss logic

Xafe vdd vss inp inn vcm ibias out out clk g16 short swap en t0 t1 t2 t3 t4 t5 q afe
.ends cutazi
