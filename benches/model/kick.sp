model block: the select edge's kick on a photodiode released with its row deselected

.include @ROOT@/benches/wire.spice

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/photodiode.spice
.include @ROOT@/build/copy319_column.spice
.include @ROOT@/build/copy319_pixel3t.spice
.include @KIT@

* The default gmin of 1e-12 S across the kit photodiode draws pA, as much as a dark current.
.option gmin=1e-16

* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
IREF vdd irefsrc 1u
RREF irefsrc vdd 10meg
CREF irefsrc 0 1p
RIREF irefsrc iref 1k
@COLBIAS@

* STATIC LINES
VSELI sel_idle 0 0
VRSTI rst_idle 0 {vdd}

* ROW LINES AS THE ARRAY DRIVES THEM
* A kit buffer drives each row line with the row's other 319 pixels on it, so that the reset and select edges, and
* the charge that they put on pd, are those of the chained transient.
XDSEL sel_in 0 0 vdd vdd sel sky130_fd_sc_hd__buf_4
XDRST rst_in 0 0 vdd vdd rst_b sky130_fd_sc_hd__buf_4
XPIXM vdd 0 pdm sel rst_b colm copy319_pixel3t
XDARKM pdm 0 photo m=319
XSINKM vdd 0 colm vbn vbnc pwr park vcl copy319_colsink
CWIREM colm 0 {319*240f}

* READ PIXEL IN THE DARK
* Both rows release the reset at clock 4 and wait as a chained row waits for its read. The first row is selected
* throughout. The second is parked and deselected until its read, as a row released during other rows, so its
* select edge lands on a floating photodiode.
XPIX vdd 0 pd sel rst_b col pixel3t
XPH pd 0 photo

* IDLE PIXELS
@IDLE@

* COLUMN SINK AND LINE
XSINK vdd 0 col vbn vbnc pwr park vcl colsink
XWIRE col 0 colwire

* BANK AND OUTPUT BUFFER
XBANK vdd 0 col x bus vcl cl cl_b hd hd_b out out_b cdsbank
XOTA vdd 0 bus aout aout vbp vbpc vbn vbnc pwr pwr_b orst orst_b vcl ota

* ADC SAMPLING SWITCH AND LOAD
XADCN aout adc adcap 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XADCP aout adc_b adcap vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XADC adcap 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6   $ 2 pF

* CONTROL LINES
@CONTROLS@

.control
set num_threads=1
save v(adcap) v(pd)
tran 1n @STOP@ 0 @STEP@
@MEASURES@
.endc
.end
