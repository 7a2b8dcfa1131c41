cds bank offset referred to the column line

.include "benches/wire.spice"

* The default gmin of 1e-12 S across the kit photodiode draws pA, as much as a dark current.
.option gmin=1e-16

.param tc=62.5n
.param tr=1n
.param row={144*tc}
.param pd_reset={vdd-0.1}
.param pd_signal={vdd-0.35}

* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
IREF vdd iref 1u
RREF vdd iref 10meg
CREF vdd iref 1p
XBIAS vdd 0 iref vbn vbnc vbp vbpc vcl vth 0 colbias

* ROW LINES HELD STATIC
XPWR selsrc 0 0 vdd vdd pwr sky130_fd_sc_hd__buf_2
XPWRB lowsrc 0 0 vdd vdd pwr_b sky130_fd_sc_hd__buf_2
XPARK lowsrc 0 0 vdd vdd park sky130_fd_sc_hd__buf_2
VLOW lowsrc 0 0

* COLUMN
* The first row holds the photodiode node at the reset level, so the column does not move and the
* delivered difference is offset. The second row steps the column by a known amount to measure the gain.
VPD pdsrc 0 PWL(0 {pd_reset} {row-8*tc} {pd_reset} {row-8*tc+tr} {pd_signal} {row+17*tc} {pd_signal}
+ {row+17*tc+tr} {pd_reset})
RPD pdsrc pd 20k                             $ drives the photodiode node with reset held off
XPIX vdd 0 pd sel rst_b col pixel3t
XSEL selsrc 0 0 vdd vdd sel sky130_fd_sc_hd__buf_2
XRST selsrc 0 0 vdd vdd rst_b sky130_fd_sc_hd__buf_2
VSEL selsrc 0 {vdd}

* COLUMN SINK
XSINK vdd 0 col vbn vbnc pwr park vcl colsink
XWIRE col 0 colwire

* BANK UNDER TEST
XDUT vdd 0 col x bus vcl cl cl_b hd hd_b out out_b cdsbank

* OUTPUT BUFFER
XOTA vdd 0 bus aout aout vbp vbpc vbn vbnc pwr pwr_b orst orst_b vcl ota

* CONTROL LINES
* out closes a quarter clock after orst opens, so the bank never sees vcl through the bus.
VPCL cl_in 0 PWL(0 {vdd} {16*tc} {vdd} {16*tc+tr} 0 {row} 0 {row+tr} {vdd} {row+16*tc} {vdd}
+ {row+16*tc+tr} 0)
VPCL_B cl_b_in 0 PWL(0 0 {16*tc} 0 {16*tc+tr} {vdd} {row} {vdd} {row+tr} 0 {row+16*tc} 0
+ {row+16*tc+tr} {vdd})
XBCL cl_in 0 0 vdd vdd cl sky130_fd_sc_hd__buf_2
XBCL_B cl_b_in 0 0 vdd vdd cl_b sky130_fd_sc_hd__buf_2

VPHD hd_in 0 PWL(0 {vdd} {35*tc} {vdd} {35*tc+tr} 0 {row} 0 {row+tr} {vdd} {row+35*tc} {vdd}
+ {row+35*tc+tr} 0)
VPHD_B hd_b_in 0 PWL(0 0 {35*tc} 0 {35*tc+tr} {vdd} {row} {vdd} {row+tr} 0 {row+35*tc} 0
+ {row+35*tc+tr} {vdd})
XBHD hd_in 0 0 vdd vdd hd sky130_fd_sc_hd__buf_2
XBHD_B hd_b_in 0 0 vdd vdd hd_b sky130_fd_sc_hd__buf_2

VPOUT out_in 0 PWL(0 0 {87.25*tc} 0 {87.25*tc+tr} {vdd} {112*tc} {vdd} {112*tc+tr} 0 {row+87.25*tc} 0
+ {row+87.25*tc+tr} {vdd} {row+112*tc} {vdd} {row+112*tc+tr} 0)
VPOUT_B out_b_in 0 PWL(0 {vdd} {87.25*tc} {vdd} {87.25*tc+tr} 0 {112*tc} 0 {112*tc+tr} {vdd}
+ {row+87.25*tc} {vdd} {row+87.25*tc+tr} 0 {row+112*tc} 0 {row+112*tc+tr} {vdd})
XBOUT out_in 0 0 vdd vdd out sky130_fd_sc_hd__buf_2
XBOUT_B out_b_in 0 0 vdd vdd out_b sky130_fd_sc_hd__buf_2

VPORST orst_in 0 PWL(0 {vdd} {87*tc} {vdd} {87*tc+tr} 0 {112.25*tc} 0 {112.25*tc+tr} {vdd}
+ {row+87*tc} {vdd} {row+87*tc+tr} 0 {row+112.25*tc} 0 {row+112.25*tc+tr} {vdd})
VPORST_B orst_b_in 0 PWL(0 0 {87*tc} 0 {87*tc+tr} {vdd} {112.25*tc} {vdd} {112.25*tc+tr} 0 {row+87*tc} 0
+ {row+87*tc+tr} {vdd} {row+112.25*tc} {vdd} {row+112.25*tc+tr} 0)
XBORST orst_in 0 0 vdd vdd orst sky130_fd_sc_hd__buf_2
XBORST_B orst_b_in 0 0 vdd vdd orst_b sky130_fd_sc_hd__buf_2

* ADC SAMPLING SWITCH AND LOAD
* The ADC takes each sample as its switch opens, at clocks 86 (S0), 111 (S1) and 137 (S2).
XADCN aout adc adcap 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XADCP aout adc_b adcap vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XADC adcap 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6   $ 2 pF
VPADC adc_in 0 PWL(0 0 {50*tc} 0 {50*tc+tr} {vdd} {86*tc} {vdd} {86*tc+tr} 0 {87*tc} 0 {87*tc+tr} {vdd}
+ {111*tc} {vdd} {111*tc+tr} 0 {113*tc} 0 {113*tc+tr} {vdd} {137*tc} {vdd} {137*tc+tr} 0 {row+50*tc} 0
+ {row+50*tc+tr} {vdd} {row+86*tc} {vdd} {row+86*tc+tr} 0 {row+87*tc} 0 {row+87*tc+tr} {vdd} {row+111*tc}
+ {vdd} {row+111*tc+tr} 0 {row+113*tc} 0 {row+113*tc+tr} {vdd} {row+137*tc} {vdd} {row+137*tc+tr} 0)
VPADC_B adc_b_in 0 PWL(0 {vdd} {50*tc} {vdd} {50*tc+tr} 0 {86*tc} 0 {86*tc+tr} {vdd} {87*tc} {vdd} {87*tc+tr}
+ 0 {111*tc} 0 {111*tc+tr} {vdd} {113*tc} {vdd} {113*tc+tr} 0 {137*tc} 0 {137*tc+tr} {vdd} {row+50*tc} {vdd}
+ {row+50*tc+tr} 0 {row+86*tc} 0 {row+86*tc+tr} {vdd} {row+87*tc} {vdd} {row+87*tc+tr} 0 {row+111*tc} 0
+ {row+111*tc+tr} {vdd} {row+113*tc} {vdd} {row+113*tc+tr} 0 {row+137*tc} 0 {row+137*tc+tr} {vdd})
XBADC adc_in 0 0 vdd vdd adc sky130_fd_sc_hd__buf_2
XBADC_B adc_b_in 0 0 vdd vdd adc_b sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(aout) v(adcap) v(col) v(x) v(bus)
tran 1n 18u 0 2n
let tc = 62.5n
let row = 144*tc
let t = 86*tc + 20e-9
meas tran s0_still find v(adcap) at=$&t
let t = 111*tc + 20e-9
meas tran s1_still find v(adcap) at=$&t
let t = 16*tc
meas tran col_sig_still find v(col) at=$&t
let t = 35*tc
meas tran col_rst_still find v(col) at=$&t
let t = row + 86*tc + 20e-9
meas tran s0_step find v(adcap) at=$&t
let t = row + 111*tc + 20e-9
meas tran s1_step find v(adcap) at=$&t
let t = row + 16*tc
meas tran col_sig_step find v(col) at=$&t
let t = row + 35*tc
meas tran col_rst_step find v(col) at=$&t
let still = s1_still - s0_still
let step = s1_step - s0_step
let gain = (step - still)/((col_rst_step - col_sig_step) - (col_rst_still - col_sig_still))
let offset_mv = 1000*still/gain
let step_mv = 1000*(col_rst_step - col_sig_step)
echo "gain = $&gain"
echo "column_step_mv = $&step_mv"
echo "offset_mv = $&offset_mv"
.endc
.end
