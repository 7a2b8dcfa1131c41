model block: reads with real reset releases on the row table, bank S read first with the comparator tripped

.include @ROOT@/benches/wire.spice

* The default gmin of 1e-12 S across the kit photodiode draws pA, as much as a dark current.
.option gmin=1e-16
.option method=gear

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/photodiode.spice
.include @ROOT@/build/copy319_column.spice
.include @ROOT@/build/copy319_pixel3t.spice
.include @KIT@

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
XDSEL sel_in 0 0 vdd vdd sel sky130_fd_sc_hd__buf_4
XDRST rst_in 0 0 vdd vdd rst_b sky130_fd_sc_hd__buf_4
XPIXM vdd 0 pdm sel rst_b colm copy319_pixel3t
XDARKM pdm 0 photo m=319
XSINKM vdd 0 colm vbn vbnc pwr park vcl copy319_colsink
CWIREM colm 0 {319*240f}

* READ PIXEL
* Its light fills the long capture of the short-pick row, so that the comparator trips, and is off from 8 clocks
* before that row's clamp opens. The short capture is dark.
XPIX vdd 0 pd sel rst_b col pixel3t
XPH pd 0 photo
VLUM lum 0 PWL(@LIGHT@)
BLIGHT pd 0 I = 1e-9 * v(lum) * (1 - exp(min(-(v(pd) + 0.18) / 0.02, 10)))

* IDLE PIXELS
@IDLE@

* COLUMN SINK AND LINE
XSINK vdd 0 col vbn vbnc pwr park vcl colsink
XWIRE col 0 colwire

* CORE AND OUTPUT BUFFER
XCORE vdd 0 col x_l x_s bus vcl vth cl_l cl_l_b hd_l hd_l_b cl_s cl_s_b hd_s hd_s_b out_l out_l_b out_s out_s_b
+ cmp pwr_b sat core
XOTA vdd 0 bus aout aout vbp vbpc vbn vbnc pwr pwr_b orst orst_b vcl ota
XLOAD sat 0 0 vdd vdd sat_load sky130_fd_sc_hd__inv_1

* ADC SAMPLING SWITCH AND LOAD
XADCN aout adc adcap 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XADCP aout adc_b adcap vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XADC adcap 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6   $ 2 pF

* RELEASE BREAKPOINTS
@BREAKS@

* CONTROL LINES
@CONTROLS@

.control
set num_threads=1
save v(adcap) v(sat) v(pd)
tran 1n @STOP@ 0 @STEP@
@MEASURES@
.endc
.end
