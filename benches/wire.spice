* ESTIMATED WIRE
* The column line runs 240 rows at the 10 um pixel pitch on metal 2, about 0.1 fF/um with its neighbours.
.subckt colwire col vss
CW col vss 240f
.ends colwire
