swing bench: photodiode node against column line over a constant photocurrent

.include wire.spice
.include ../cells/core.spice

* The default gmin of 1e-12 S across the kit photodiode draws pA, as much as a dark current.
.option gmin=1e-16

.include photodiode.spice

.param iph_ramp=0.5n   $ 31 mV/us on 16 fF, slow enough that the column lags by under 1 mV
.param t_release=2u t_sample=2.125u t_stop=74u
.csparam t_sample={t_sample} t_stop={t_stop}

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IREF vdd irefsrc 1u
RREF irefsrc vdd 10meg
CREF irefsrc 0 1p
RIREF irefsrc iref 1k
XBIAS vdd 0 iref vbn vbnc vbp vbpc vcl vth 0 colbias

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
XPH pd 0 photo iph={iph_ramp}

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
XCORE vdd 0 col x_l x_s vcl vcl vth cl cl_b hd hd_b cl cl_b hd hd_b out out_b out out_b out out sat core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* RAMP FROM THE SAMPLED RESET LEVEL
* The file starts where a bank samples the reset level, two clocks after release.
tran 10n $&t_stop $&t_sample 20n
wrdata swing.txt v(pd) v(col)
.endc
.end
