* The cells of bench offset_drift
* ota
.subckt ota vdd vss
.ends ota
