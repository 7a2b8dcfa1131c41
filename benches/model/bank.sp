model block: gain and offset of one cds bank through the output buffer into the adc load

.include @ROOT@/benches/wire.spice

* The default gmin of 1e-12 S across the kit photodiode draws pA, as much as a dark current.
.option gmin=1e-16

.include @HEADER@
.include @NETLIST@

.param tc=62.5n
.param tr=1n
.param row={96*tc}
.param pd_reset={vdd-0.1}
.param pd_signal={vdd-0.35}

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
RRST selsrc rst_b 1k

* COLUMN
* The first row holds the photodiode node at the reset level and gives the offset. The second row
* steps it down through the signal sample and back before the hold opens.
VPD pdsrc 0 PWL(0 {pd_reset} {row+8*tc} {pd_reset} {row+8*tc+tr} {pd_signal} {row+49*tc} {pd_signal}
+ {row+49*tc+tr} {pd_reset})
RPD pdsrc pd 20k   $ drives the photodiode node with reset held off
XPIX vdd 0 pd sel rst_b col pixel3t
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
save v(adcap) v(col)
tran 1n @STOP@ 0 2n
let tc = 62.5n
let row = 96*tc
let t = 69*tc + 20n
meas tran s0_still find v(adcap) at=$&t
let t = 94*tc + 20n
meas tran s1_still find v(adcap) at=$&t
let t = 48*tc
meas tran col_sig_still find v(col) at=$&t
let t = 67*tc
meas tran col_rst_still find v(col) at=$&t
let t = row + 69*tc + 20n
meas tran s0_step find v(adcap) at=$&t
let t = row + 94*tc + 20n
meas tran s1_step find v(adcap) at=$&t
let t = row + 48*tc
meas tran col_sig_step find v(col) at=$&t
let t = row + 67*tc
meas tran col_rst_step find v(col) at=$&t
let still = s1_still - s0_still
let step = s1_step - s0_step
let column_step = (col_rst_step - col_sig_step) - (col_rst_still - col_sig_still)
let k_eff = (step - still)/column_step
echo "bank_offset = $&still"
echo "column_step = $&column_step"
echo "k_eff = $&k_eff"
.endc
.end
