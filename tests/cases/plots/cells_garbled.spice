* core, extracted by Magic
.subckt core vdd vss
.ends core
