ota settling into the adc sampling load after a step and after a clipped input
.param tstep=1u
.param tclip=4u
.param tback={tclip+2u}
.param tnext={tclip+2u+62.5n}
.param tstop={tclip+2u+62.5n+3u}
.param settle_band=0.5m
.csparam tstep={tstep}
.csparam tclip={tclip}
.csparam tnext={tnext}
.csparam tstop={tstop}
.csparam settle_band={settle_band}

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

* BUFFER UNDER TEST
* The buffer, closed directly, takes a 0.3 V step from vcl, then an input clipped at vcl + 0.7 V, one clock back at vcl as after orst, and a 0.3 V level.
VSTEP steps 0 PWL(0 0.8 {tstep} 0.8 {tstep+1n} 1.1 {tclip} 1.1 {tclip+1n} 1.5 {tback} 1.5 {tback+1n} 0.8 {tnext} 0.8 {tnext+1n} 1.1)
RSTEP steps inp2 10k
XCH2 inp2 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XOTA2 vdd 0 inp2 out2 out2 vbp vbpc vbn vbnc pwr pwr_b orst orst_b vcl ota
XSN2 out2 adc aout2 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSP2 out2 adc_b aout2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCADC2 aout2 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.tran 1n {tstop} 0 2n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save aout2

* SETTLING
* Each settled level is read at the end of its 3 us window.
run
wrdata settle.txt v(aout2)
echo "step_s = $&tstep"
echo "clip_s = $&tclip"
echo "next_s = $&tnext"
echo "settle_band_v = $&settle_band"
.endc
.end
