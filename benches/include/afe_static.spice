* The analog front end of circuit/afe.spice with its clock phases held by ideal sources, for
* the AC and noise benches, where CLK is static. The blocks and their connections are those
* of afe; only the clock generator is left out. With its cells in, the operating point at
* ss_cold failed in gmin stepping, source stepping and the transient operating point; with the
* phases from sources it is found at every corner.
.subckt afe_static vdd vss inp inn vcm ibias out fb clk g16 short swap en t0 t1 t2 t3 t4 t5 q
* CLK high is phi1; phi1e and phi1 are alike when static, and hold is phi2 when static
Ep1 phi1 vss clk vss 1
Ep1b phi1b vss vdd clk 1
Ep1e phi1e vss clk vss 1
Ep1eb phi1eb vss vdd clk 1
Ep2 phi2 vss vdd clk 1
Ep2b phi2b vss clk vss 1
Ehold hold vss vdd clk 1
Eholdb holdb vss clk vss 1
Xin inp inn botp botn phi1 phi1b phi2 phi2b short vdd vss inswitch
Xrctl g16 phi1 rjoin rjoinb rhold rholdb vdd vss rangectl
Xcore vdd vss botp botn out fb vcm vx phi1 phi1b phi1e phi1eb phi2 phi2b rjoin rjoinb rhold rholdb
+ trima trimb vbn vbnc vbpc vrz vbcn core
Xbias ibias vcm vx idac vbn vbnc vbpc vrz vbcn vdd vss bias
Xdac t0 t1 t2 t3 t4 t5 phi2 phi2b idac trima trimb vdd vss dac
Xlatch out vcm hold holdb phi1 en swap q vdd vss latch
.ends afe_static
