* core with 5 fF from X to fb and 10 fF from X to ground
.subckt core vdd vss botp botn out fb vcm vx
X1 x botp cap_cmim l=11.5u w=11.5u
Cw0 x fb 5f
Cw1 vss x 10f
Cw2 y
+ vss 0
.ends core
