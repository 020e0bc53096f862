* Cutazi analog front end: every analog block, without the calibration logic
.subckt afe vdd vss inp inn vcm ibias out fb clk g16 short swap en t0 t1 t2 t3 t4 t5 q

Xclk clk phi1 phi1b phi1e phi1eb phi2 phi2b hold holdb vdd vss clkgen
Xin inp inn botp botn phi1 phi1b phi2 phi2b short vdd vss inswitch
* range lines, static until their break-before-make generation is in
Xg16b g16b g16 vdd vss sg13g2_inv_1 ; static complement of the registered range bit
Xcore vdd vss botp botn out fb vcm vx phi1 phi1b phi1e phi1eb phi2 phi2b g16b g16 g16 g16b
+ trima trimb vbn vbnc vbpc vrz core
Xbias ibias vx idac vbn vbnc vbpc vrz vdd vss bias
Xdac t0 t1 t2 t3 t4 t5 phi2 phi2b idac trima trimb vdd vss dac
Xlatch out vcm hold holdb phi1 en swap q vdd vss latch
.ends afe
