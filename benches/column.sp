aurcol whole column, an overlapped frame read by the sequencer until the pixel under test, released during an earlier row's read

.include "benches/wire.spice"

.param iph=0
.param iph_previous=1e-7
* The default gmin of 1e-12 S across the kit photodiode draws pA, as much as a dark current.
.option gmin=1e-16
* Gear integration, because the trapezoidal rule rang the supply current by 7 uA at every step of the output phases.
.option method=gear

.include "cells/column.spice"
.include "cells/core.spice"
.include "benches/photodiode.spice"
.include "build/copy319_column.spice"
.include "build/copy319_pixel3t.spice"

* SUPPLIES
* The column under test, its pixels and its pick logic have their own source, so the row current is theirs alone.
VDD vdd 0 {vdd}
VCOL vddc 0 {vdd}
VCOPY vddm 0 {vdd}
VBIAS vddb 0 {vdd}

* REFERENCE CURRENT
IREF vddb iref 1u
RREF vddb iref 10meg
CREF iref 0 1p

* BIAS, ONE PER ARRAY
XBIAS vddb 0 iref vbn vbnc vbp vbpc vcl vth bias_sleep colbias

* RESET AND START
* The 16 MHz clock runs inside the co-simulation, since it reaches no analog node.
VRSTS rsts 0 PWL(0 0 100n 0 101n {vdd})
VSTARTS starts 0 PWL(0 0 160n 0 161n {vdd} 230n {vdd} 231n 0)
XBRST rsts 0 0 vdd vdd rstn sky130_fd_sc_hd__buf_2
XBSTART starts 0 0 vdd vdd start sky130_fd_sc_hd__buf_2

* SEQUENCER IN ICARUS
* Equal thresholds on the input bridge, because a level between them reaches Verilog as x and x to 1 is a second rising edge.
AIN [rstn start sat] [d_rstn d_start d_sat] tologic
.model tologic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
ASEQ [d_rstn d_start d_sat] [d_pwr d_park d_cl_l d_hd_l d_cl_s d_hd_s d_cmp d_orst d_oph1 d_oph2 d_adc d_lf d_busy
+ d_bias_sleep d_sel0 d_sel1 d_sel2 d_sel3 d_sel4 d_sel5 d_sel6 d_sel7
+ d_rst_b0 d_rst_b1 d_rst_b2 d_rst_b3 d_rst_b4 d_rst_b5 d_rst_b6 d_rst_b7] rowseq
* Icarus can't step back in time. An output that Icarus makes more than the model's delay before the solver's
* time point makes d_cosim cut that step short, and a rejected retry then lands behind Icarus ("time reversal in
* Icarus Shim VPI"). The 40 ns delay is longer than the 32 ns step limit, so every output is placed directly, and
* all lines move 40 ns after their clock edge. The step limit is that long because the run holds nine rows, and
* a 4 ns limit took 12 minutes. sat still has 85 ns from the cmp edge to the clock that samples it.
.model rowseq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rowseq_cosim.vvp"] irreversible=1 delay=40n
AOUT [d_pwr d_park d_cl_l d_hd_l d_cl_s d_hd_s d_cmp d_orst d_oph1 d_oph2 d_adc d_lf d_bias_sleep]
+ [s_pwr s_park s_cl_l s_hd_l s_cl_s s_hd_s s_cmp s_orst s_oph1 s_oph2 s_adc lf s_bias_sleep] toanalog
AROW [d_sel0 d_sel1 d_sel2 d_sel3 d_sel4 d_sel5 d_sel6 d_sel7 d_rst_b0 d_rst_b1 d_rst_b2 d_rst_b3 d_rst_b4 d_rst_b5 d_rst_b6 d_rst_b7]
+ [s_sel0 s_sel1 s_sel2 s_sel3 s_sel4 s_sel5 s_sel6 s_sel7 s_rst_b0 s_rst_b1 s_rst_b2 s_rst_b3 s_rst_b4 s_rst_b5 s_rst_b6 s_rst_b7] toanalog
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
XDBIAS s_bias_sleep 0 0 vdd vdd bias_sleep sky130_fd_sc_hd__buf_2

* ROW LINES
* Rows 0 to 4 carry the other columns' pixels too, rows 5 to 7 only this column's.
XDSEL0 s_sel0 0 0 vdd vdd sel0 sky130_fd_sc_hd__buf_8
XDSEL1 s_sel1 0 0 vdd vdd sel1 sky130_fd_sc_hd__buf_8
XDSEL2 s_sel2 0 0 vdd vdd sel2 sky130_fd_sc_hd__buf_8
XDSEL3 s_sel3 0 0 vdd vdd sel3 sky130_fd_sc_hd__buf_8
XDSEL4 s_sel4 0 0 vdd vdd sel4 sky130_fd_sc_hd__buf_8
XDSEL5 s_sel5 0 0 vdd vdd sel5 sky130_fd_sc_hd__buf_2
XDSEL6 s_sel6 0 0 vdd vdd sel6 sky130_fd_sc_hd__buf_2
XDSEL7 s_sel7 0 0 vdd vdd sel7 sky130_fd_sc_hd__buf_2
XDRST0 s_rst_b0 0 0 vdd vdd rst_b0 sky130_fd_sc_hd__buf_8
XDRST1 s_rst_b1 0 0 vdd vdd rst_b1 sky130_fd_sc_hd__buf_8
XDRST2 s_rst_b2 0 0 vdd vdd rst_b2 sky130_fd_sc_hd__buf_8
XDRST3 s_rst_b3 0 0 vdd vdd rst_b3 sky130_fd_sc_hd__buf_8
XDRST4 s_rst_b4 0 0 vdd vdd rst_b4 sky130_fd_sc_hd__buf_8
XDRST5 s_rst_b5 0 0 vdd vdd rst_b5 sky130_fd_sc_hd__buf_2
XDRST6 s_rst_b6 0 0 vdd vdd rst_b6 sky130_fd_sc_hd__buf_2
XDRST7 s_rst_b7 0 0 vdd vdd rst_b7 sky130_fd_sc_hd__buf_2
XSELOFF vdd 0 0 vdd vdd sel_idle sky130_fd_sc_hd__inv_1
XRSTOFF 0 0 0 vdd vdd rst_idle sky130_fd_sc_hd__inv_1

* PIXELS OF THE COLUMN
* Row 4 is the pixel under test. Its frame reset is released during the read of row 0, and row 3, read just
* before it, is saturated. Row 3's light saturates its short capture within the mid-row sleep, so its column
* does not ramp while bank S is clamped (a compressed ramp would draw 1000 times silicon's current from vcl).
XPIX vddc 0 pd sel4 rst_b4 col pixel3t
XLIGHT pd 0 photo iph={iph}
XROW0 vddc 0 pdr0 sel0 rst_b0 col pixel3t
XROW1 vddc 0 pdr1 sel1 rst_b1 col pixel3t
XROW2 vddc 0 pdr2 sel2 rst_b2 col pixel3t
XROW3 vddc 0 pdr3 sel3 rst_b3 col pixel3t
XROW5 vddc 0 pdr5 sel5 rst_b5 col pixel3t
XROW6 vddc 0 pdr6 sel6 rst_b6 col pixel3t
XROW7 vddc 0 pdr7 sel7 rst_b7 col pixel3t
XDARKR0 pdr0 0 photo
XDARKR1 pdr1 0 photo
XDARKR2 pdr2 0 photo
XLIGHTR3 pdr3 0 photo iph={iph_previous}
XDARKR5 pdr5 0 photo
XDARKR6 pdr6 0 photo
XDARKR7 pdr7 0 photo
XIDLE1 vddc 0 pdi1 sel_idle rst_idle col pixel3t
XIDLE2 vddc 0 pdi2 sel_idle rst_idle col pixel3t
XIDLE3 vddc 0 pdi3 sel_idle rst_idle col pixel3t
XIDLE4 vddc 0 pdi4 sel_idle rst_idle col pixel3t
XIDLE5 vddc 0 pdi5 sel_idle rst_idle col pixel3t
XIDLE6 vddc 0 pdi6 sel_idle rst_idle col pixel3t
XIDLE7 vddc 0 pdi7 sel_idle rst_idle col pixel3t
XIDLE8 vddc 0 pdi8 sel_idle rst_idle col pixel3t
XDARK1 pdi1 0 photo
XDARK2 pdi2 0 photo
XDARK3 pdi3 0 photo
XDARK4 pdi4 0 photo
XDARK5 pdi5 0 photo
XDARK6 pdi6 0 photo
XDARK7 pdi7 0 photo
XDARK8 pdi8 0 photo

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
CWIREM colm 0 {319*240f}   $ their column lines' estimated wire
* One copy with every device multiplied by 319 loads every shared line with the others' gates, clamps and gated
* branches. Each row read in the run has its own copy of the others' pixels, saturated in row 3 as in this column.
XPIXM0 vddm 0 pdm0 sel0 rst_b0 colm copy319_pixel3t
XPIXM1 vddm 0 pdm1 sel1 rst_b1 colm copy319_pixel3t
XPIXM2 vddm 0 pdm2 sel2 rst_b2 colm copy319_pixel3t
XPIXM3 vddm 0 pdm3 sel3 rst_b3 colm copy319_pixel3t
XPIXM4 vddm 0 pdm4 sel4 rst_b4 colm copy319_pixel3t
XDARKM0 pdm0 0 photo m=319
XDARKM1 pdm1 0 photo m=319
XDARKM2 pdm2 0 photo m=319
XLIGHTM3 pdm3 0 photo iph={iph_previous} m=319
XDARKM4 pdm4 0 photo m=319
XCOLM vddm 0 colm busm aoutm x_lm x_sm satm vbn vbnc vbp vbpc vcl vth pwr pwr_b park
+ cl_l cl_l_b hd_l hd_l_b cl_s cl_s_b hd_s hd_s_b cmp orst orst_b oph1 oph2 copy319_column
XADCMN aoutm adc adcapm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=319
XADCMP aoutm adc_b adcapm vddm sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=319
XADCMC adcapm 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 m=319

* ROWS NOT YET RESET
.ic v(pdr0)=1.2 v(pdr1)=1.2 v(pdr2)=1.2 v(pdr3)=1.2 v(pdr5)=1.2 v(pdr6)=1.2 v(pdr7)=1.2
.ic v(pdm0)=1.2 v(pdm1)=1.2 v(pdm2)=1.2 v(pdm3)=1.2 v(pdm4)=1.2
.ic v(pdi1)=1.2 v(pdi2)=1.2 v(pdi3)=1.2 v(pdi4)=1.2 v(pdi5)=1.2 v(pdi6)=1.2 v(pdi7)=1.2 v(pdi8)=1.2

.control
set num_threads=1
save v(vdd) v(col) v(bus) v(aout) v(adcap) v(x_l) v(x_s) v(sat) v(lf) v(pd) v(vcl) v(pwr) v(sel0) v(sel4) v(rst_b4) v(cl_l) v(hd_l) v(cl_s) v(hd_s) v(cmp) v(adc) v(xcol.out_l) v(xcol.out_s) v(bias_sleep) i(vcol) i(vbias)
tran 1n 78.8u 0 32n

* EDGES
* Row 4's own lines mark its frame release and its read, and the shared lines are taken from its read on.
let half = v(vdd)[0] / 2
meas tran t_row when v(sel4)=$&half rise=1 td=300n
let t_before = t_row
meas tran t_first_row when v(sel0)=$&half rise=1 td=300n
meas tran t_frame_release when v(rst_b4)=$&half rise=1 td=300n
meas tran t_release_l when v(rst_b4)=$&half rise=2 td=300n
meas tran t_release_s when v(rst_b4)=$&half rise=3 td=300n
meas tran t_clamp_l when v(cl_l)=$&half fall=1 td=$&t_before
meas tran t_hold_l when v(hd_l)=$&half fall=1 td=$&t_before
meas tran t_clamp_s when v(cl_s)=$&half fall=1 td=$&t_before
meas tran t_hold_s when v(hd_s)=$&half fall=1 td=$&t_before
meas tran t_row_end when v(pwr)=$&half fall=2 td=$&t_before
meas tran t_cmp when v(cmp)=$&half fall=1 td=$&t_before
meas tran t_s0 when v(adc)=$&half fall=1 td=$&t_before
meas tran t_s1 when v(adc)=$&half fall=2 td=$&t_before
meas tran t_s2 when v(adc)=$&half fall=3 td=$&t_before

* OVERLAP
* The frame release falls this many clocks into the read of row 0, four rows before the pixel's own read.
let release_in_read = (t_frame_release - t_first_row) / 62.5e-9
echo "release_in_read_clocks = $&release_in_read"

* EFFECTIVE CAPTURES IN CLOCKS
let long_clocks = ((t_clamp_l - t_frame_release) - (t_hold_l - t_release_l)) / 62.5e-9
let short_clocks = ((t_clamp_s - t_release_l) - (t_hold_s - t_release_s)) / 62.5e-9
echo "long_capture_clocks = $&long_clocks"
echo "short_capture_clocks = $&short_clocks"

* DELIVERED SAMPLES
* Each sample is read 20 ns after its switch opens, and three earlier points of the tracking waveform give its settling.
let t_s0_read = t_s0 + 20e-9
let t_s1_read = t_s1 + 20e-9
let t_s2_read = t_s2 + 20e-9
meas tran s0 find v(adcap) at=$&t_s0_read
meas tran s1 find v(adcap) at=$&t_s1_read
meas tran s2 find v(adcap) at=$&t_s2_read
let t_a = t_s0 - 500e-9
let t_b = t_s0 - 250e-9
let t_c = t_s0 - 1e-9
meas tran s0_a find v(adcap) at=$&t_a
meas tran s0_b find v(adcap) at=$&t_b
meas tran s0_c find v(adcap) at=$&t_c
let t_a = t_s1 - 500e-9
let t_b = t_s1 - 250e-9
let t_c = t_s1 - 1e-9
meas tran s1_a find v(adcap) at=$&t_a
meas tran s1_b find v(adcap) at=$&t_b
meas tran s1_c find v(adcap) at=$&t_c
let t_a = t_s2 - 500e-9
let t_b = t_s2 - 250e-9
let t_c = t_s2 - 1e-9
meas tran s2_a find v(adcap) at=$&t_a
meas tran s2_b find v(adcap) at=$&t_b
meas tran s2_c find v(adcap) at=$&t_c

* PICK
let t_mid1 = t_s1 - 750e-9
let t_mid2 = t_s2 - 750e-9
meas tran sat_level find v(sat) at=$&t_s0
meas tran long_first_level find v(lf) at=$&t_s2
meas tran out_l_phase1 find v(xcol.out_l) at=$&t_mid1
meas tran out_s_phase1 find v(xcol.out_s) at=$&t_mid1
meas tran out_l_phase2 find v(xcol.out_l) at=$&t_mid2
meas tran out_s_phase2 find v(xcol.out_s) at=$&t_mid2
meas tran x_l_held find v(x_l) at=$&t_cmp
meas tran x_s_held find v(x_s) at=$&t_cmp
meas tran vcl_level find v(vcl) at=$&t_cmp
let t_row_start = t_row
echo "row_start_s = $&t_row_start"
echo "s2_edge_s = $&t_s2"

* SUPPLY AND LIMITS
* colbias serves 320 columns, so each carries a 320th of its supply current.
meas tran i_row avg i(vcol) from=$&t_row to=$&t_row_end
meas tran i_bias avg i(vbias) from=$&t_row to=$&t_row_end
let column_current = -i_row * 1e6
let bias_share = -i_bias * 1e6 / 320
let row_current = column_current + bias_share
echo "column_current_ua = $&column_current"
echo "bias_share_ua = $&bias_share"
echo "row_current_ua = $&row_current"
meas tran x_l_max max v(x_l) from=$&t_row to=$&t_row_end
meas tran x_s_max max v(x_s) from=$&t_row to=$&t_row_end
meas tran bank_min min v(x_l) from=$&t_row to=$&t_row_end
meas tran pd_min min v(pd) from=$&t_row to=$&t_row_end
.endc
.meas tran iph_a param='iph'
.end
