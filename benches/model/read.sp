model point: one read of the whole chain, pixel to adc load, collecting the charge of one point

.include @ROOT@/benches/wire.spice

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/photodiode.spice

.param tc=62.5n
.param tr=1n

* The default gmin of 1e-12 S across the kit photodiode draws pA, as much as a dark current.
.option gmin=1e-16

* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
IREF vdd irefsrc 1u
RREF irefsrc vdd 10meg
CREF irefsrc 0 1p
RIREF irefsrc iref 1k
XBIAS vdd 0 iref vbn vbnc vbp vbpc vcl vth 0 colbias

* STATIC LINES
VPWR pwr 0 {vdd}
VPWRB pwr_b 0 0
VPARK park 0 0
VSEL selsrc 0 {vdd}
RSEL selsrc sel 1k
VSELI sel_idle 0 0
VRSTI rst_idle 0 {vdd}

* READ PIXEL
* The light is on from the reset release to eight clocks before the signal sample. The reset level then
* carries dark charge only, as on silicon, and the column has settled when the clamp opens. Compressed
* light left on up to the sample makes the column lag pd by about 2 % of the signal.
XPIX vdd 0 pd sel rst_b col pixel3t
XPH pd 0 photo
ILIGHT pd 0 PWL(0 0 {16*tc} 0 {16*tc+tr} @LIGHT@ {40*tc} @LIGHT@ {40*tc+tr} 0)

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
save v(adcap) v(col) v(pd)
tran 1n @STOP@ 0 2n
let tc = 62.5n
let t = 69*tc + 20n
meas tran s0 find v(adcap) at=$&t
let t = 94*tc + 20n
meas tran s1 find v(adcap) at=$&t
let t = 48*tc
meas tran pd_signal find v(pd) at=$&t
let t = 67*tc
meas tran pd_reset find v(pd) at=$&t
let delivered = s1 - s0
let pd_drop = pd_reset - pd_signal
echo "delivered = $&delivered"
echo "pd_drop = $&pd_drop"
.endc
.end
