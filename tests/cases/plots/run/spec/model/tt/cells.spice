* The cells of bench model
* ota
.subckt ota vdd vss
.ends ota
