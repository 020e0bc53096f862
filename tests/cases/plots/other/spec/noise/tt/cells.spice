* The cells of bench noise
* bias
.subckt bias vdd vss
.ends bias
