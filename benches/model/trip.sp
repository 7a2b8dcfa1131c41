model block: comparator decisions on a staircase of held long samples

.include @ROOT@/benches/wire.spice

* The default gmin of 1e-12 S across the kit photodiode draws pA, as much as a dark current.
.option gmin=1e-16

.include @HEADER@
.include @NETLIST@
.include @KIT@

* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
IREF vdd irefsrc 1u
RREF irefsrc vdd 10meg
CREF irefsrc 0 1p
RIREF irefsrc iref 1k
@COLBIAS@

* STATIC LINES
VSEL selsrc 0 {vdd}
RSEL selsrc sel 1k
RRST selsrc rst_b 1k

* COLUMN
* Each row steps pd through 20k in front of bank L's clamp and returns it to the reset level before the hold.
VPD pdsrc 0 PWL(@PD@)
RPD pdsrc pd 20k
XPIX vdd 0 pd sel rst_b col pixel3t
XSINK vdd 0 col vbn vbnc pwr park vcl colsink
XWIRE col 0 colwire

* CORE AND OUTPUT BUFFER
* Bank S stays clamped to vcl. The power-down at each row end clears the comparator's latch.
XCORE vdd 0 col x_l x_s bus vcl vth cl_l cl_l_b hd_l hd_l_b cl_s cl_s_b hd_s hd_s_b out_l out_l_b out_s out_s_b
+ cmp pwr_b sat core
XOTA vdd 0 bus aout aout vbp vbpc vbn vbnc pwr pwr_b orst orst_b vcl ota
XLOAD sat 0 0 vdd vdd sat_load sky130_fd_sc_hd__inv_1

* CONTROL LINES
@CONTROLS@

.control
set num_threads=1
save v(col) v(sat) v(x_l)
tran 1n @STOP@ 0 @STEP@
@MEASURES@
.endc
.end
