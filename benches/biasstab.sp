colbias line buffer stability and bias levels, loaded by the whole array
.include "benches/wire.spice"

* ARRAY STATE
* parked = 1 is the mid-row sleep: every column line parked on vcl, bank S clamped, bank L holding. parked = 0 is
* an output phase: every clamp and park switch open, the buffers' inputs held at vcl by orst.
.param parked=1
.param cvth_side=100
.param vidle=1.2

.include "cells/column.spice"
.include "cells/core.spice"
.include "build/copy319_column.spice"
.include "build/copy319_pixel3t.spice"
.include "build/copy15_pixel3t.spice"

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
VBIAS vddb 0 {vdd}
IREF vddb iref 1u
RREF vddb iref 10meg
CREF vddb iref 1p

* DEVICE UNDER TEST
X1 vddb 0 iref vbn vbnc vbp vbpc vcl vth 0 colbias

* ROW LINES
VPWR pwr 0 {vdd*(1-parked)}
VPWRB pwr_b 0 {vdd*parked}
VPARK park 0 {vdd*parked}
VCLL cl_l 0 0
VCLLB cl_l_b 0 {vdd}
VCLS cl_s 0 {vdd*parked}
VCLSB cl_s_b 0 {vdd*(1-parked)}
VSEL sel 0 {vdd*(1-parked)}
VOFF off 0 0
VORST orst 0 {vdd}
VORSTB orst_b 0 0
VRSTB rst_b 0 {vdd}

* 320 COLUMNS
* One column and a copy with every device multiplied by 319, each with its 16 pixels and its line's wire.
XCOL vdd 0 col bus aout x_l x_s sat vbn vbnc vbp vbpc vcl vth pwr pwr_b park
+ cl_l cl_l_b cl_l cl_l_b cl_s cl_s_b cl_s cl_s_b off orst orst_b off off column
XWIRE col 0 colwire
VPD pd 0 {vidle}
XPIX vdd 0 pd sel rst_b col pixel3t
XIDLE vdd 0 pd off rst_b col copy15_pixel3t
XCOLM vdd 0 colm busm aoutm x_lm x_sm satm vbn vbnc vbp vbpc vcl vth pwr pwr_b park
+ cl_l cl_l_b cl_l cl_l_b cl_s cl_s_b cl_s cl_s_b off orst orst_b off off copy319_column
CWIREM colm 0 {319*240f}
XPIXM1 vdd 0 pd sel rst_b colm copy319_pixel3t
XPIXM2 vdd 0 pd off rst_b colm copy319_pixel3t
XPIXM3 vdd 0 pd off rst_b colm copy319_pixel3t
XPIXM4 vdd 0 pd off rst_b colm copy319_pixel3t
XPIXM5 vdd 0 pd off rst_b colm copy319_pixel3t
XPIXM6 vdd 0 pd off rst_b colm copy319_pixel3t
XPIXM7 vdd 0 pd off rst_b colm copy319_pixel3t
XPIXM8 vdd 0 pd off rst_b colm copy319_pixel3t
XPIXM9 vdd 0 pd off rst_b colm copy319_pixel3t
XPIXM10 vdd 0 pd off rst_b colm copy319_pixel3t
XPIXM11 vdd 0 pd off rst_b colm copy319_pixel3t
XPIXM12 vdd 0 pd off rst_b colm copy319_pixel3t
XPIXM13 vdd 0 pd off rst_b colm copy319_pixel3t
XPIXM14 vdd 0 pd off rst_b colm copy319_pixel3t
XPIXM15 vdd 0 pd off rst_b colm copy319_pixel3t
XPIXM16 vdd 0 pd off rst_b colm copy319_pixel3t

* VTH LINE WIRE
* 20 pF is a generous vth line in the heavy case, 2 pF in the light one.
XCLT vth 0 sky130_fd_pr__cap_mim_m3_1 w={cvth_side} l={cvth_side}

* UNIT PROBES
* One N and one P unit under a unit-size cascode, to read back the bias contract.
XUNC dn vbnc nmid 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUN nmid vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
VDN dn 0 0.9
XUPC dp vbpc pmid vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUP pmid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
VDP dp 0 0.9

* INJECTION
* Each buffer's reference input is driven through 1 F, and the loop gain follows from the closed-loop response as
* T = H/(1-H), exact for a follower whose two inputs match.
CIC x1.refbuf dcl 1
VIC dcl 0 dc 0 ac 0
CIR x1.refclf dref 1
VIR dref 0 dc 0 ac 0
CIW x1.wca dwell 1
VIW dwell 0 dc 0 ac 0
CIT x1.vthref dth 1
VIT dth 0 dc 0 ac 0
IZC 0 vcl dc 0 ac 0
IZT 0 vth dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vbn vbnc vbp vbpc vcl vth nmid pmid vdd x1.refclf x1.refbuf x1.vthref x1.wca x1.wcb x1.wtop
save vbias#branch vdn#branch vdp#branch
op
let ncas = v(nmid)
let pcas = v(vdd) - v(pmid)
let iunit_n = -1e6*i(vdn)
let iunit_p = 1e6*i(vdp)
let vbn_v = v(vbn)
let vbnc_v = v(vbnc)
let vbp_v = v(vbp)
let vbpc_v = v(vbpc)
let vcl_v = v(vcl)
let vth_v = v(vth)
let well_step = v(x1.wca) - v(x1.wcb)
let vth_over_vcl = v(vth) - v(vcl)
echo "vbn_v = $&vbn_v"
echo "vbnc_v = $&vbnc_v"
echo "vbp_v = $&vbp_v"
echo "vbpc_v = $&vbpc_v"
echo "vcl_v = $&vcl_v"
echo "vth_v = $&vth_v"
echo "replica_step_v = $&well_step"
echo "vth_over_vcl_v = $&vth_over_vcl"
echo "unit_n_ua = $&iunit_n"
echo "unit_p_ua = $&iunit_p"
echo "ncas_vds_v = $&ncas"
echo "pcas_vsd_v = $&pcas"

* PARKED ARRAY
alter vic ac = 1
ac dec 40 100 1g
let h = v(vcl)/v(x1.refbuf)
let loop = h / (1 - h)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata loop_vcl_heavy.txt loop_re loop_im
alter vic ac = 0
alter vit ac = 1
ac dec 40 100 1g
let h = v(vth)/v(x1.vthref)
let loop = h / (1 - h)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata loop_vth_heavy.txt loop_re loop_im

* ARRAY IN AN OUTPUT PHASE
alterparam parked=0
alterparam cvth_side=31.6
reset
op
let ibias = -1e6*i(vbias)
echo "bias_ua = $&ibias"
alter vic ac = 1
alter vit ac = 0
ac dec 40 100 1g
let h = v(vcl)/v(x1.refbuf)
let loop = h / (1 - h)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata loop_vcl_light.txt loop_re loop_im
alter vic ac = 0
alter vit ac = 1
ac dec 40 100 1g
let h = v(vth)/v(x1.vthref)
let loop = h / (1 - h)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata loop_vth_light.txt loop_re loop_im

* INNER LOOPS
* The reference amplifier that drives the vcl buffer, and the loop that copies the replicas' well step into a current.
* The vcl buffer's injection capacitor would ground the reference amplifier's output, so it is made negligible here.
alter vit ac = 0
alter vir ac = 1
alter cic = 1e-18
ac dec 40 100 1g
let h = v(x1.refbuf)/v(x1.refclf)
let loop = h / (1 - h)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata loop_ref.txt loop_re loop_im
alter vir ac = 0
alter viw ac = 1
ac dec 40 100 1g
let h = v(x1.wtop)/v(x1.wca)
let loop = h / (1 - h)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata loop_well.txt loop_re loop_im

* LINE IMPEDANCE
alter viw ac = 0
alter izc ac = 1
alter izt ac = 1
ac dec 40 100 1g
let zcl = mag(v(vcl))
let zth = mag(v(vth))
meas ac vcl_zmax_ohm max zcl
meas ac vth_zmax_ohm max zth
.endc
.end
