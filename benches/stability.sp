ota unity-gain loop stability with the adc sampling load
.param cside=31.6
.param vbus=0.95

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IREF vdd iref 1u
RREF vdd iref 10meg
CREF vdd iref 1p
XBIAS vdd 0 iref vbn vbnc vbp vbpc vcl vth 0 colbias

* CONTROLS
VHI hi 0 {vdd}
VLO lo 0 0
XBPWR hi 0 0 vdd vdd pwr sky130_fd_sc_hd__buf_2
XBPWRB lo 0 0 vdd vdd pwr_b sky130_fd_sc_hd__buf_2
XBORST lo 0 0 vdd vdd orst sky130_fd_sc_hd__buf_2
XBORSTB hi 0 0 vdd vdd orst_b sky130_fd_sc_hd__buf_2
XBADC hi 0 0 vdd vdd adc sky130_fd_sc_hd__buf_2
XBADCB lo 0 0 vdd vdd adc_b sky130_fd_sc_hd__buf_2

* BUS
VBUS src 0 {vbus}
RBUS src inp 10k
XCH inp 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* LOOP BREAK
* The inductor closes the loop at DC and the capacitor injects the test signal above a few uHz.
LBRK out inn 1G
CBRK inn drive 1
VAC drive 0 dc 0 ac 1

* DEVICE UNDER TEST
XOTA vdd 0 inp inn out vbp vbpc vbn vbnc pwr pwr_b orst orst_b vcl ota

* ADC SAMPLING SWITCH AND LOAD
XSN out adc aout 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSP out adc_b aout vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCADC aout 0 sky130_fd_pr__cap_mim_m3_1 w={cside} l={cside}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out inn aout
op
let vout_dc = v(out)
echo "out_v = $&vout_dc"

* LOOP GAIN
ac dec 40 1k 1g
let loop = -v(out)/v(inn)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata loop_adc.txt loop_re loop_im

alterparam cside=10
reset
ac dec 40 1k 1g
let loop = -v(out)/v(inn)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata loop_light.txt loop_re loop_im
.endc
.end
