model chain: one transient of the whole column reading a row of pixels each with its own light

.include @ROOT@/benches/wire.spice

* The default gmin of 1e-12 S across the kit photodiode draws pA, as much as a dark current.
.option gmin=1e-16
.option method=gear

.include @HEADER@
.include @NETLIST@
.include @KIT@
.include @ROOT@/cells/column.spice
.include @ROOT@/benches/photodiode.spice
.include @ROOT@/build/copy319_column.spice
.include @ROOT@/build/copy319_pixel3t.spice

* SUPPLIES
VDD vdd 0 {vdd}
VCOL vddc 0 {vdd}
VCOPY vddm 0 {vdd}
VBIAS vddb 0 {vdd}

* REFERENCE CURRENT
IREF vddb iref 1u
RREF vddb iref 10meg
CREF iref 0 1p

* BIAS, ONE PER ARRAY
@COLBIAS@

* RELEASE BREAKPOINTS
@BREAKS@

* RESET AND START
VRSTS rsts 0 PWL(0 0 100n 0 101n {vdd})
VSTARTS starts 0 PWL(0 0 160n 0 161n {vdd} 230n {vdd} 231n 0)
XBRST rsts 0 0 vdd vdd rstn sky130_fd_sc_hd__buf_2
XBSTART starts 0 0 vdd vdd start sky130_fd_sc_hd__buf_2

* SEQUENCER IN ICARUS
* The model's delay is longer than the transient's largest step, so no step is ever cut back behind Icarus.
AIN [rstn start sat] [d_rstn d_start d_sat] tologic
.model tologic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
ASEQ [d_rstn d_start d_sat] [@DIGITAL@] rowseq
.model rowseq d_cosim simulation="ivlng" sim_args=["@VVP@"] irreversible=1 delay=@DELAY@
AOUT [@DIGITAL@] [@SOURCES@] toanalog
.model toanalog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=5n t_fall=5n)

* LINE DRIVERS, ONE PER ARRAY
.subckt driver in out out_b vdd vss
XB in vss vss vdd vdd out sky130_fd_sc_hd__buf_8
XI in vss vss vdd vdd out_b sky130_fd_sc_hd__inv_8
.ends driver
XDPWR s_pwr pwr pwr_b vdd 0 driver
XDPARK s_park park park_n vdd 0 driver
XDCLL s_cl_l cl_l cl_l_b vdd 0 driver
XDHDL s_hd_l hd_l hd_l_b vdd 0 driver
XDCLS s_cl_s cl_s cl_s_b vdd 0 driver
XDHDS s_hd_s hd_s hd_s_b vdd 0 driver
XDCMP s_cmp cmp cmp_n vdd 0 driver
XDORST s_orst orst orst_b vdd 0 driver
XDOPH1 s_oph1 oph1 oph1_n vdd 0 driver
XDOPH2 s_oph2 oph2 oph2_n vdd 0 driver
XDADC s_adc adc adc_b vdd 0 driver
RSLEEP bias_sleep 0 1meg

* ROW DRIVERS AND PIXEL ROWS
* Each row's pixel has the corner's dark current and node current, and a light that is off from 8 clocks before
* each clamp opening of its own read.
@ROWS@

* IDLE PIXELS
XSELOFF vdd 0 0 vdd vdd sel_idle sky130_fd_sc_hd__inv_1
XRSTOFF 0 0 0 vdd vdd rst_idle sky130_fd_sc_hd__inv_1
@IDLE@

* COLUMN UNDER TEST
XWIRE col 0 colwire
XCOL vddc 0 col bus aout x_l x_s sat vbn vbnc vbp vbpc vcl vth pwr pwr_b park
+ cl_l cl_l_b hd_l hd_l_b cl_s cl_s_b hd_s hd_s_b cmp orst orst_b oph1 oph2 column

* ADC SAMPLING LOAD
.subckt adcload aout adc adc_b cap vdd vss
XN aout adc cap vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP aout adc_b cap vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC cap vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
.ends adcload
XADC aout adc adc_b adcap vddc 0 adcload

* OTHER 319 COLUMNS
* One copy with every device multiplied by 319 loads every shared line with the others' gates, clamps and gated
* branches. Their pixels of every bench row are dark.
CWIREM colm 0 {319*240f}
@COPIES@
XCOLM vddm 0 colm busm aoutm x_lm x_sm satm vbn vbnc vbp vbpc vcl vth pwr pwr_b park
+ cl_l cl_l_b hd_l hd_l_b cl_s cl_s_b hd_s hd_s_b cmp orst orst_b oph1 oph2 copy319_column
XADCMN aoutm adc adcapm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=319
XADCMP aoutm adc_b adcapm vddm sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=319
XADCMC adcapm 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 m=319

.control
set num_threads=1
save v(adcap) v(sat) v(cl_l)
tran 1n @STOP@ 0 @STEP@
@MEASURES@
.endc
.end
