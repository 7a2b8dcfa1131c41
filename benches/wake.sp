column and output buffer wake-up from power-down, both wakes of a row
.include "benches/wire.spice"

* The default gmin of 1e-12 S across the kit photodiode draws pA, as much as a dark current.
.option gmin=1e-16

.param tclk=62.5n
.param trow=4u
.param tdown={trow+36*tclk}
.param tup={trow+49*tclk}
.param tstop={trow+49*tclk+3u}
.param band=1m
.csparam trow={trow}
.csparam tdown={tdown}
.csparam tup={tup}
.csparam tstop={tstop}
.csparam band={band}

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
XBIAS vddb 0 iref vbn vbnc vbp vbpc vcl vth colbias

* ROW LINES
* Power is off from the start to the row start, and again for the mid-row power-down from clock 36 to 49.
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

.tran 1n {tstop} 0 2n

.control
set num_threads=1
save col colr out vcl
run

let t_row = trow
let t_down = tdown
let t_up = tup
let t_end = tstop - 10e-9

* SETTLED LEVELS
* The buffer output is held at vcl through orst, so its settled level is its value at the end of each window.
let t_b1 = t_down - 10e-9
meas tran out_set1 find v(out) at=$&t_b1
meas tran out_set2 find v(out) at=$&t_end
meas tran vcl_set1 find v(vcl) at=$&t_b1
meas tran vcl_set2 find v(vcl) at=$&t_end

* LAST TIME OUTSIDE THE BAND IN EACH WINDOW
let win1 = (time gt t_row) * (time lt t_down)
let win2 = time gt t_up
let col_off = abs(v(col) - v(colr)) gt band
let out_out1 = abs(v(out) - out_set1) gt band
let out_out2 = abs(v(out) - out_set2) gt band
let col_row = (vecmax(col_off * win1 * time) - t_row) * 1e6
let col_mid = (vecmax(col_off * win2 * time) - t_up) * 1e6
let out_row = (vecmax(out_out1 * win1 * time) - t_row) * 1e6
let out_mid = (vecmax(out_out2 * win2 * time) - t_up) * 1e6
let wake_col = (col_row + col_mid + abs(col_row - col_mid)) / 2
let wake_out = (out_row + out_mid + abs(out_row - out_mid)) / 2
let wake = (wake_col + wake_out + abs(wake_col - wake_out)) / 2
echo "col_row_us = $&col_row"
echo "out_row_us = $&out_row"
echo "col_mid_us = $&col_mid"
echo "out_mid_us = $&out_mid"
echo "wake_us = $&wake"

* SHARED LINE DISTURBANCE
let vcl_dev1 = vecmax(abs(v(vcl) - vcl_set1) * win1) * 1e3
let vcl_dev2 = vecmax(abs(v(vcl) - vcl_set2) * win2) * 1e3
echo "vcl_dev_row_mv = $&vcl_dev1"
echo "vcl_dev_mid_mv = $&vcl_dev2"
.endc
.end
