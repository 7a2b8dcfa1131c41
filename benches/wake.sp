column and output buffer wake-up from power-down after a colbias standby, both wakes of a row on silicon timing
.include "benches/wire.spice"

* The default gmin of 1e-12 S across the kit photodiode draws pA, as much as a dark current.
.option gmin=1e-16
* The sleeps leave the step to the solver, so its truncation error is held 7 times tighter than the default. At the
* default, the clamp-level figure at tt read 0.075 mV against 0.005 mV here, and the wake times moved by 0.01 us.
.option trtol=1

* ROW TIMING
* colbias wakes lead before each rise of pwr and sleeps again when pwr falls. Each sleep lasts the silicon short
* capture, so the lines drift as they will between the two wakes of a row.
.param tclk=62.5n
.param lead={96*tclk}
.param tsettle=1u
.param tsleep=1.875m
.param trow={tsettle+tsleep}
.param tdown={trow+36*tclk}
.param tup={tdown+tsleep}
.param tstop={tup+8u}
.param band=1m
* standby = 0 keeps colbias awake, for the reference run
.param standby=1
* Clamp openings, comparator and S0 of the row table, each counted from its window's pwr edge
.param tcll={trow+16*tclk}
.param tcls={tup+15*tclk}
.param tcmp={tup+35*tclk}
.param ts0={tup+36*tclk}
.csparam trow={trow}
.csparam tdown={tdown}
.csparam tup={tup}
.csparam tstop={tstop}
.csparam lead={lead}
.csparam band={band}
.csparam tcll={tcll}
.csparam tcls={tcls}
.csparam tcmp={tcmp}
.csparam ts0={ts0}

.include "cells/core.spice"
.include "benches/photodiode.spice"
.include "build/copy319_column.spice"
.include "build/copy319_pixel3t.spice"
.include "build/copy15_pixel3t.spice"

* SUPPLIES
VDD vdd 0 {vdd}
VBIAS vddb 0 {vdd}

* REFERENCE CURRENT
IREF vddb iref 1u
RREF vddb iref 10meg
CREF iref 0 1p

* BIAS, ONE PER ARRAY
XBIAS vddb 0 iref vbn vbnc vbp vbpc vcl vth sleep colbias

* ROW LINES
* Power is off from the start to the row start, and again for the mid-row sleep. colbias starts awake, because an
* operating point with its held nodes floating fails at ss_cold, and goes to sleep before the row.
VSLEEPS sleeps 0 PWL(0 0 {tsettle} 0 {tsettle+1n} {vdd*standby} {trow-lead} {vdd*standby} {trow-lead+1n} 0 {tdown} 0
+ {tdown+1n} {vdd*standby} {tup-lead} {vdd*standby} {tup-lead+1n} 0)
VPWRS pwrs 0 PWL(0 0 {trow} 0 {trow+1n} {vdd} {tdown} {vdd} {tdown+1n} 0 {tup} 0 {tup+1n} {vdd})
* sel is low whenever park is on, so no selected follower pushes current into vcl through the park switches.
VSELS sels 0 PWL(0 0 {trow} 0 {trow+1n} {vdd} {tdown} {vdd} {tdown+1n} 0 {tup} 0 {tup+1n} {vdd})
* Bank L clamps and holds through the first window and bank S through the second. The sampling edges are left out, so that they do not kick the column inside a window.
VBLS bls 0 PWL(0 0 {trow} 0 {trow+1n} {vdd} {tdown} {vdd} {tdown+1n} 0)
VBSS bss 0 PWL(0 0 {tdown} 0 {tdown+1n} {vdd})
VHI hi 0 {vdd}
VLO lo 0 0

* LINE DRIVERS, ONE PER ARRAY
.subckt driver in out out_b vdd vss
XB in vss vss vdd vdd out sky130_fd_sc_hd__buf_8
XI in vss vss vdd vdd out_b sky130_fd_sc_hd__inv_8
.ends driver
XDSLEEP sleeps sleep sleep_b vdd 0 driver
XDPWR pwrs pwr pwr_b vdd 0 driver
XDPARK pwrs park_b park vdd 0 driver
XDSEL sels sel sel_b vdd 0 driver
XDCLL bls cl_l cl_l_b vdd 0 driver
XDHDL bls hd_l hd_l_b vdd 0 driver
XDCLS bss cl_s cl_s_b vdd 0 driver
XDHDS bss hd_s hd_s_b vdd 0 driver
XDORST hi orst orst_b vdd 0 driver
XDADC hi adc adc_b vdd 0 driver
XDOFF lo off off_b vdd 0 driver
XDRST hi rst_b rst vdd 0 driver

* READ PIXEL AND 15 IDLE PIXELS
* The reset is left off, so that each wake settles to a level that only the dark current moves.
XPIX vdd 0 pd sel rst_b col pixel3t
XDARK pd 0 photo
XIDLE vdd 0 pdi off rst_b col copy15_pixel3t
XDARKI pdi 0 photo m=15

* COLUMN UNDER TEST
XSINK vdd 0 col vbn vbnc pwr park vcl colsink
XWIRE col 0 colwire
XCORE vdd 0 col x_l x_s bus vcl vth cl_l cl_l_b hd_l hd_l_b cl_s cl_s_b hd_s hd_s_b
+ off off_b off off_b off pwr_b sat core
XOTA vdd 0 bus out out vbp vbpc vbn vbnc pwr pwr_b orst orst_b vcl ota
XSN out adc adcap 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSP out adc_b adcap vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCADC adcap 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* REFERENCE COLUMN
* A second follower on the same photodiode, with its select and sink always on, gives the settled column level. It sees every kick and leak that moves the photodiode, which at ff_hot drift the column by several mV a microsecond.
XPIXR vdd 0 pd hi rst_b colr pixel3t
XSINKR vdd 0 colr vbn vbnc hi lo vcl colsink

* OTHER 319 COLUMNS
* Copies with every device multiplied by 319, because ngspice drops m on an instance of a subcircuit of kit devices.
XPIXM vdd 0 pdm sel rst_b colm copy319_pixel3t
XDARKM pdm 0 photo m=319
XSINKM vdd 0 colm vbn vbnc pwr park vcl copy319_colsink
XCOREM vdd 0 colm x_lm x_sm busm vcl vth cl_l cl_l_b hd_l hd_l_b cl_s cl_s_b hd_s hd_s_b
+ off off_b off off_b off pwr_b satm copy319_core
XOTAM vdd 0 busm outm outm vbp vbpc vbn vbnc pwr pwr_b orst orst_b vcl copy319_ota

* DARK PIXELS AFTER THE LONG CAPTURE
.ic v(pd)={vdd} v(pdm)={vdd} v(pdi)={vdd}
.ic v(x_l)=0.8 v(x_s)=0.8 v(x_lm)=0.8 v(x_sm)=0.8

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save col colr out vcl vth
* The step is left to the solver and the PWL corners, so that each 1.875 ms sleep takes few steps.
tran 1u $&tstop 0 1u
wrdata wake.txt v(col) v(colr) v(out) v(vcl) v(vth)

* REFERENCE RUN
* The same row with colbias awake throughout, so that what the standby adds to vth can be told from how vth lags
* vcl after the columns' own wake.
alterparam standby=0
reset
tran 1u $&tstop 0 1u
wrdata awake.txt v(vcl) v(vth)
echo "row_start_s = $&trow"
echo "sleep_start_s = $&tdown"
echo "mid_start_s = $&tup"
echo "lead_s = $&lead"
echo "band_v = $&band"
echo "cl_l_open_s = $&tcll"
echo "cl_s_open_s = $&tcls"
echo "cmp_s = $&tcmp"
echo "s0_s = $&ts0"
.endc
.end
