* no held node
.subckt core vdd vss
.ends core
