model block: offset, gain of both banks and the bottomed column's level, pixel to adc load

.include @ROOT@/benches/wire.spice

* The default gmin of 1e-12 S across the kit photodiode draws pA, as much as a dark current.
.option gmin=1e-16

.include @HEADER@
.include @NETLIST@

* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
IREF vdd irefsrc 1u
RREF irefsrc vdd 10meg
CREF irefsrc 0 1p
RIREF irefsrc iref 1k
@COLBIAS@

* RESET HELD OFF
VRSTH rsthi 0 {vdd}
RRST rsthi rst_b 1k

* COLUMN
* pd is driven through 20k with the reset held off. Each row sets its own level in front of bank L at clock 16
* and in front of bank S at clock 65, and returns pd to the reset level before each hold opens.
VPD pdsrc 0 PWL(@PD@)
RPD pdsrc pd 20k
XPIX vdd 0 pd sel rst_b col pixel3t
XSINK vdd 0 col vbn vbnc pwr park vcl colsink
XWIRE col 0 colwire

* CORE AND OUTPUT BUFFER
XCORE vdd 0 col x_l x_s bus vcl vth cl_l cl_l_b hd_l hd_l_b cl_s cl_s_b hd_s hd_s_b out_l out_l_b out_s out_s_b
+ cmp pwr_b sat core
XOTA vdd 0 bus aout aout vbp vbpc vbn vbnc pwr pwr_b orst orst_b vcl ota

* ADC SAMPLING SWITCH AND LOAD
XADCN aout adc adcap 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XADCP aout adc_b adcap vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XADC adcap 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6   $ 2 pF

* CONTROL LINES
@CONTROLS@

.control
set num_threads=1
save v(adcap) v(col) v(sat)
tran 1n @STOP@ 0 @STEP@
@MEASURES@
.endc
.end
