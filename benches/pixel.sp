pixel bench: node capacitance, follower gain and dark leakage of the read pixel on a loaded column

.include wire.spice

.include photodiode.spice

.param iph_read=1n   $ 62.5 mV/us on 16 fF, so the window moves pd by 50 mV
.param t_release=2u t_first=2.2u t_last=3u
.csparam t_first={t_first} t_last={t_last}
.csparam full_well=6.4e-15 t_short=1.875e-3 t_long=30e-3
.csparam i_light={iph_read+idark}

* The default gmin of 1e-12 S across the kit photodiode draws pA, as much as a dark current.
.option gmin=1e-18

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IREF vdd irefsrc 1u
RREF irefsrc vdd 10meg
CREF irefsrc 0 1p
RIREF irefsrc iref 1k
XBIAS vdd 0 iref vbn vbnc vbp vbpc vcl vth colbias

* ROW AND COLUMN CONTROLS
VSEL selsrc 0 {vdd}
RSEL selsrc sel 1k
VRST rstsrc 0 PULSE(0 {vdd} {t_release} 5n 5n 1 2)
RRST rstsrc rst_b 1k
VPWR pwr 0 {vdd}
VPARK park 0 0
VSELI sel_idle 0 0
VRSTI rst_idle 0 {vdd}

* READ PIXEL
XPIX vdd 0 pd sel rst_b col pixel3t
XPH pd 0 photo iph={iph_read}

* IDLE PIXELS
XI1 vdd 0 pdi1 sel_idle rst_idle col pixel3t
XI2 vdd 0 pdi2 sel_idle rst_idle col pixel3t
XI3 vdd 0 pdi3 sel_idle rst_idle col pixel3t
XI4 vdd 0 pdi4 sel_idle rst_idle col pixel3t
XI5 vdd 0 pdi5 sel_idle rst_idle col pixel3t
XI6 vdd 0 pdi6 sel_idle rst_idle col pixel3t
XI7 vdd 0 pdi7 sel_idle rst_idle col pixel3t
XI8 vdd 0 pdi8 sel_idle rst_idle col pixel3t
XI9 vdd 0 pdi9 sel_idle rst_idle col pixel3t
XI10 vdd 0 pdi10 sel_idle rst_idle col pixel3t
XI11 vdd 0 pdi11 sel_idle rst_idle col pixel3t
XI12 vdd 0 pdi12 sel_idle rst_idle col pixel3t
XI13 vdd 0 pdi13 sel_idle rst_idle col pixel3t
XI14 vdd 0 pdi14 sel_idle rst_idle col pixel3t
XI15 vdd 0 pdi15 sel_idle rst_idle col pixel3t
XPI1 pdi1 0 photo
XPI2 pdi2 0 photo
XPI3 pdi3 0 photo
XPI4 pdi4 0 photo
XPI5 pdi5 0 photo
XPI6 pdi6 0 photo
XPI7 pdi7 0 photo
XPI8 pdi8 0 photo
XPI9 pdi9 0 photo
XPI10 pdi10 0 photo
XPI11 pdi11 0 photo
XPI12 pdi12 0 photo
XPI13 pdi13 0 photo
XPI14 pdi14 0 photo
XPI15 pdi15 0 photo
* Idle photodiodes start mid-swing, as after their own reset and part of a capture.
.ic v(pdi1)={vdd-0.6} v(pdi2)={vdd-0.6} v(pdi3)={vdd-0.6} v(pdi4)={vdd-0.6} v(pdi5)={vdd-0.6}
.ic v(pdi6)={vdd-0.6} v(pdi7)={vdd-0.6} v(pdi8)={vdd-0.6} v(pdi9)={vdd-0.6} v(pdi10)={vdd-0.6}
.ic v(pdi11)={vdd-0.6} v(pdi12)={vdd-0.6} v(pdi13)={vdd-0.6} v(pdi14)={vdd-0.6} v(pdi15)={vdd-0.6}

* COLUMN SINK AND LINE
XSINK vdd 0 col vbn vbnc pwr park vcl colsink
XWIRE col 0 colwire

* NEXT STAGE
* Both banks track with their clamps closed, so col carries the two 600 fF coupling capacitors to vcl.
VCL cl 0 {vdd}
VCLB cl_b 0 0
VHD hd 0 {vdd}
VHDB hd_b 0 0
VOUT out 0 0
VOUTB out_b 0 {vdd}
XBANKL vdd 0 col x_l vcl vcl cl cl_b hd hd_b out out_b cdsbank
XBANKS vdd 0 col x_s vcl vcl cl cl_b hd hd_b out out_b cdsbank

.control
set num_threads=1

* LEAKAGE AT THE RESET LEVEL
op
let pd_leak = -@d.xpix.xpd.dsky130_fd_pr__photodiode[id]
let i_model = i_light
let pd_leak_fa = pd_leak*1e15
let dark_short_pct = 100*pd_leak*t_short/full_well
let dark_long_pct = 100*pd_leak*t_long/full_well

* DISCHARGE AFTER RELEASE
tran 2n 3.2u
meas tran pd_first find v(pd) at=t_first
meas tran pd_last find v(pd) at=t_last
meas tran col_first find v(col) at=t_first
meas tran col_last find v(col) at=t_last
let node_ff = 1e15*(op1.i_model + op1.pd_leak)*(t_last - t_first)/(pd_first - pd_last)
let sf_gain = (col_first - col_last)/(pd_first - pd_last)

echo "node_ff = $&node_ff"
echo "sf_gain = $&sf_gain"
echo "pd_leak_fa = $&op1.pd_leak_fa"
echo "dark_short_pct = $&op1.dark_short_pct"
echo "dark_long_pct = $&op1.dark_long_pct"
.endc
.end
