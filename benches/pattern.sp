aurcol clamp level against the array pattern, a dark pixel read after different rows and beside lit columns

.include "benches/wire.spice"
.include "benches/breaks.spice"

* The default gmin of 1e-12 S across the kit photodiode draws pA, as much as a dark current.
.option gmin=1e-16
.option method=gear

.param tclk=62.5n
.param well=40000
.param qe=1.602177e-19
.param share=0.9
.param xprev=0.8
.param lit=0
.param trel={16*tclk}
.param r0={trel+48*tclk}
.param tlong={40*tclk}
.param tshort={22*tclk}
.param iph_long={lit*share*well*qe/tlong}
.param iph_short={lit*share*well*qe/tshort}
.param tstop={r0+139*tclk}
.csparam tclk={tclk}
.csparam r0={r0}
.csparam tstop={tstop}

.include "cells/column.spice"
.include "cells/core.spice"
.include "benches/photodiode.spice"
.include "build/copy319_column.spice"
.include "build/copy319_pixel3t.spice"

* SUPPLIES
VDD vdd 0 {vdd}
VBIAS vddb 0 {vdd}

* REFERENCE CURRENT
IREF vddb iref 1u
RREF vddb iref 10meg
CREF iref 0 1p

* BIAS, ONE PER ARRAY
XBIAS vddb 0 iref vbn vbnc vbp vbpc vcl vth 0 colbias

* ROW LINES
* The sequencer's row table, with a frame reset and a 48-clock long capture before it.
VRSTS rsts 0 PWL(0 0 {trel} 0 {trel+1n} {vdd}
+ {r0+17*tclk} {vdd} {r0+17*tclk+1n} 0 {r0+33*tclk} 0 {r0+33*tclk+1n} {vdd}
+ {r0+66*tclk} {vdd} {r0+66*tclk+1n} 0 {r0+82*tclk} 0 {r0+82*tclk+1n} {vdd})
VPWRS pwrs 0 PWL(0 0 {r0} 0 {r0+1n} {vdd} {r0+36*tclk} {vdd} {r0+36*tclk+1n} 0 {r0+49*tclk} 0 {r0+49*tclk+1n} {vdd}
+ {r0+138*tclk} {vdd} {r0+138*tclk+1n} 0)
VCLLS clls 0 PWL(0 0 {r0} 0 {r0+1n} {vdd} {r0+16*tclk} {vdd} {r0+16*tclk+1n} 0)
VHDLS hdls 0 PWL(0 0 {r0} 0 {r0+1n} {vdd} {r0+35*tclk} {vdd} {r0+35*tclk+1n} 0)
VCLSS clss 0 PWL(0 0 {r0+36*tclk} 0 {r0+36*tclk+1n} {vdd} {r0+65*tclk} {vdd} {r0+65*tclk+1n} 0)
VHDSS hdss 0 PWL(0 0 {r0+36*tclk} 0 {r0+36*tclk+1n} {vdd} {r0+84*tclk} {vdd} {r0+84*tclk+1n} 0)
VCMPS cmps 0 PWL(0 0 {r0+85*tclk} 0 {r0+85*tclk+1n} {vdd} {r0+86*tclk} {vdd} {r0+86*tclk+1n} 0)
VORSTS orsts 0 PWL(0 {vdd} {r0+87*tclk} {vdd} {r0+87*tclk+1n} 0 {r0+112*tclk} 0 {r0+112*tclk+1n} {vdd}
+ {r0+113*tclk} {vdd} {r0+113*tclk+1n} 0 {r0+138*tclk} 0 {r0+138*tclk+1n} {vdd})
VOPH1S oph1s 0 PWL(0 0 {r0+87.5*tclk} 0 {r0+87.5*tclk+1n} {vdd} {r0+112.5*tclk} {vdd} {r0+112.5*tclk+1n} 0)
VOPH2S oph2s 0 PWL(0 0 {r0+113.5*tclk} 0 {r0+113.5*tclk+1n} {vdd} {r0+138.5*tclk} {vdd} {r0+138.5*tclk+1n} 0)
VADCS adcs 0 PWL(0 0 {r0+50*tclk} 0 {r0+50*tclk+1n} {vdd} {r0+86*tclk} {vdd} {r0+86*tclk+1n} 0
+ {r0+87*tclk} 0 {r0+87*tclk+1n} {vdd} {r0+111*tclk} {vdd} {r0+111*tclk+1n} 0
+ {r0+113*tclk} 0 {r0+113*tclk+1n} {vdd} {r0+137*tclk} {vdd} {r0+137*tclk+1n} 0)
* Each capture is lit until 8 clocks before its clamp opening, so no compressed ramp draws on vcl through a clamp.
* The short light starts as bank L holds, because light between the release and that hold would lower bank L's
* reset level.
VLIGHT win 0 PWL(0 0 {trel} 0 {trel+1n} {iph_long} {r0-8*tclk} {iph_long} {r0-8*tclk+1n} 0
+ {r0+35*tclk} 0 {r0+35*tclk+1n} {iph_short} {r0+57*tclk} {iph_short} {r0+57*tclk+1n} 0)

* RELEASE BREAKPOINTS
XBREAK1 0 release_breaks t={trel}
XBREAK2 0 release_breaks t={r0+33*tclk}
XBREAK3 0 release_breaks t={r0+82*tclk}

* LINE DRIVERS, ONE PER ARRAY
.subckt driver in out out_b vdd vss
XB in vss vss vdd vdd out sky130_fd_sc_hd__buf_8
XI in vss vss vdd vdd out_b sky130_fd_sc_hd__inv_8
.ends driver
XDPWR pwrs pwr pwr_b vdd 0 driver
XDPARK pwrs park_b park vdd 0 driver
XDSEL pwrs sel sel_b vdd 0 driver
XDRST rsts rst_b rst vdd 0 driver
XDCLL clls cl_l cl_l_b vdd 0 driver
XDHDL hdls hd_l hd_l_b vdd 0 driver
XDCLS clss cl_s cl_s_b vdd 0 driver
XDHDS hdss hd_s hd_s_b vdd 0 driver
XDCMP cmps cmp cmp_b vdd 0 driver
XDORST orsts orst orst_b vdd 0 driver
XDOPH1 oph1s oph1 oph1_b vdd 0 driver
XDOPH2 oph2s oph2 oph2_b vdd 0 driver
XDADC adcs adc adc_b vdd 0 driver
XSELOFF vdd 0 0 vdd vdd sel_idle sky130_fd_sc_hd__inv_1

* LIGHT
* The window source gives the photocurrent in amperes (as volts). The photodiode model's taper is kept.
.subckt light pd vss win scale=1
BLIGHT pd vss I = {scale} * v(win) * (1 - exp(-(v(pd,vss) + 0.18) / 0.02))
.ends light

* DARK READ PIXEL AND 15 IDLE PIXELS
XPIX vdd 0 pd sel rst_b col pixel3t
XDARK pd 0 photo
XIDLE1 vdd 0 pdi sel_idle vdd col pixel3t
XIDLE2 vdd 0 pdi sel_idle vdd col pixel3t
XIDLE3 vdd 0 pdi sel_idle vdd col pixel3t
XIDLE4 vdd 0 pdi sel_idle vdd col pixel3t
XIDLE5 vdd 0 pdi sel_idle vdd col pixel3t
XIDLE6 vdd 0 pdi sel_idle vdd col pixel3t
XIDLE7 vdd 0 pdi sel_idle vdd col pixel3t
XIDLE8 vdd 0 pdi sel_idle vdd col pixel3t
XIDLE9 vdd 0 pdi sel_idle vdd col pixel3t
XIDLE10 vdd 0 pdi sel_idle vdd col pixel3t
XIDLE11 vdd 0 pdi sel_idle vdd col pixel3t
XIDLE12 vdd 0 pdi sel_idle vdd col pixel3t
XIDLE13 vdd 0 pdi sel_idle vdd col pixel3t
XIDLE14 vdd 0 pdi sel_idle vdd col pixel3t
XIDLE15 vdd 0 pdi sel_idle vdd col pixel3t
VIDLE pdi 0 1.2

* COLUMN UNDER TEST AND ITS ADC LOAD
XWIRE col 0 colwire
XCOL vdd 0 col bus aout x_l x_s sat vbn vbnc vbp vbpc vcl vth pwr pwr_b park
+ cl_l cl_l_b hd_l hd_l_b cl_s cl_s_b hd_s hd_s_b cmp orst orst_b oph1 oph2 column
XADCN aout adc adcap 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XADCP aout adc_b adcap vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XADCC adcap 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* OTHER 319 COLUMNS
CWIREM colm 0 {319*240f}
XPIXM vdd 0 pdm sel rst_b colm copy319_pixel3t
XDARKM pdm 0 photo m=319
XLIGHTM pdm 0 win light scale=319
XCOLM vdd 0 colm busm aoutm x_lm x_sm satm vbn vbnc vbp vbpc vcl vth pwr pwr_b park
+ cl_l cl_l_b hd_l hd_l_b cl_s cl_s_b hd_s hd_s_b cmp orst orst_b oph1 oph2 copy319_column
XADCMN aoutm adc adcapm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=319
XADCMP aoutm adc_b adcapm vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=319
XADCMC adcapm 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 m=319

* PREVIOUS ROW
* Every bank and ADC capacitor starts at the previous row's level: 1.5 V for a saturated row, vcl for a dark one. The
* buses are left to the operating point, because orst holds them at vcl between rows.
.ic v(x_l)={xprev} v(x_s)={xprev} v(adcap)={xprev}
.ic v(x_lm)={xprev} v(x_sm)={xprev} v(adcapm)={xprev}

.control
set num_threads=1
save vcl adcap
let t_cl_l = r0 + 16 * tclk
let t_cl_s = r0 + 65 * tclk
let t_s0 = r0 + 86 * tclk + 20e-9
let t_s1 = r0 + 111 * tclk + 20e-9
let t_s2 = r0 + 137 * tclk + 20e-9

* PATTERNS
* 1: previous row saturated, 2: previous row dark, 3: previous row dark and the other 319 columns lit to 0.9 of
* each capture's saturation. The read pixel is dark in all three.
let case_prev = vector(3)
let case_lit = vector(3)
let case_prev[0] = 1.5
let case_prev[1] = 0.8
let case_prev[2] = 0.8
let case_lit[1] = 0
let case_lit[2] = 1
let index = 0
while index < 3
  let prev_level = case_prev[index]
  let lit_level = case_lit[index]
  let number = index + 1
  alterparam xprev = $&prev_level
  alterparam lit = $&lit_level
  reset
  tran 2n $&tstop 0 4n
  meas tran s0 find v(adcap) at=$&t_s0
  meas tran s1 find v(adcap) at=$&t_s1
  meas tran s2 find v(adcap) at=$&t_s2
  meas tran vcl_s0 find v(vcl) at=$&t_s0
  meas tran vcl_l find v(vcl) at=$&t_cl_l
  meas tran vcl_s find v(vcl) at=$&t_cl_s
  echo "s0_$&number = $&s0"
  echo "s1_$&number = $&s1"
  echo "s2_$&number = $&s2"
  echo "vcl_s0_$&number = $&vcl_s0"
  echo "vcl_l_$&number = $&vcl_l"
  echo "vcl_s_$&number = $&vcl_s"
  unlet s0 s1 s2 vcl_s0 vcl_l vcl_s
  let index = index + 1
end
.endc
.end
