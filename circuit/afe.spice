* Cutazi analog front end: every analog block, without the calibration logic
.subckt afe vdd vss inp inn vcm ibias out fb clk g16 short swap en t0 t1 t2 t3 t4 t5 q

Xclk clk phi1 phi1b phi1e phi1eb phi2 phi2b hold holdb vdd vss clkgen
Xrctl g16 phi1 rjoin rjoinb rhold rholdb vdd vss rangectl
Xin inp inn botp botn phi1 phi1b phi2 phi2b short vdd vss inswitch
Xcore vdd vss botp botn out fb vcm vx phi1 phi1b phi1e phi1eb phi2 phi2b rjoin rjoinb rhold rholdb
+ trima trimb vbn vbcn vbp vbpf vbpc vrz core
Xbias ibias vcm vx idac vbn vbnc vbcn vbp vbpf vbpc vrz vdd vss bias
Xdac t0 t1 t2 t3 t4 t5 phi2 phi2b idac trima trimb vdd vss dac
Xlatch out vcm hold holdb phi1 en swap q vdd vss latch
.ends afe
