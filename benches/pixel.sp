pixel bench: node capacitance, follower gain and node current of the read pixel on a loaded column

.include wire.spice

.include photodiode.spice

.param iph_read=1n   $ 62.5 mV/us on 16 fF, so the window moves pd by 50 mV
.param t_release=2u t_first=2.2u t_last=3u
.param well_swing=0.4   $ pd swing of the 40000 e- well
.param t_settle=125n   $ reset release to reset sample, two clocks
.param t_short=1.875m t_long=30m
.param t_silicon=10u   $ release of the real-time pixel
.csparam t_first={t_first} t_last={t_last}
.csparam full_well=6.4e-15 t_short={t_short} t_long={t_long}
.csparam i_light={iph_read+idark} idark_silicon={idark/1000}
.csparam supply={vdd} replica_drop={replica_drop} well_swing={well_swing}
.csparam t_reset_sample={t_silicon+t_settle}

* The default gmin of 1e-12 S across the photodiode draws pA, as much as a dark current.
.option gmin=1e-18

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

* NODE SWEEP
* A pixel with its node held and reset off gives silicon's own node current against pd. Its follower drives a
* resistor, because with the select off its source floats and the DC sweep did not converge at ss_cold.
VPDS pds 0 {vdd}
XPIXS vdd 0 pds sel rst_idle cols pixel3t
RCOLS cols 0 1meg

* PIXEL IN REAL TIME
* Silicon's node current and the corner's dark current over the real captures, with no compression.
VRSTR rstrsrc 0 PULSE(0 {vdd} {t_silicon} 5n 5n 1 2)
RRSTR rstrsrc rstr_b 1k
XPIXR vdd 0 pdr sel_idle rstr_b vcl pixel3t
IDARKR pdr 0 {idark/1000}

* COPY SCALING
* photo with m=319, m=2 and m=1 on held nodes. ngspice puts gmin once across each junction whatever its m, so the
* scale is read from differences, in which gmin cancels.
VONE pdone 0 {vdd-0.2}
XONE pdone 0 photo
VTWO pdtwo 0 {vdd-0.2}
XTWO pdtwo 0 photo m=2
VMANY pdmany 0 {vdd-0.2}
XMANY pdmany 0 photo m=319

.control
set num_threads=1
let bias = supply - replica_drop
let bottom = supply - well_swing - 0.05
let top = supply + 0.05
let t_short_sample = t_reset_sample + t_short
let t_long_sample = t_reset_sample + t_long
let t_stop = t_long_sample + 100u

* NODE CURRENT AGAINST PD
* The grid holds the replica's bias and vdd, so neither is interpolated.
dc vpds $&bottom $&top 10m
let node_current = -i(vpds)
meas dc node_at_bias find node_current at=$&bias
meas dc node_at_vdd find node_current at=$&supply

* REPLICA AND COPY AT THE OPERATING POINT
op
* BNODE carries 999 replicas out of the read pixel's pd, which sits at vdd here with its reset on.
let replica = @b.xph.bnode[i]/999
let copy_scale = 1 + (i(vmany) - i(vone))/(i(vtwo) - i(vone))

* DISCHARGE AFTER RELEASE
tran 2n 3.2u
meas tran pd_first find v(pd) at=t_first
meas tran pd_last find v(pd) at=t_last
meas tran col_first find v(col) at=t_first
meas tran col_last find v(col) at=t_last
let pd_mid = (pd_first + pd_last)/2
setplot dc1
meas dc own_mid find node_current at=$&tran1.pd_mid
setplot tran1
* The read pixel's node carries the light, 999 replicas and its own current at pd.
let i_node = i_light + 999*op1.replica + dc1.own_mid
let node_ff = 1e15*i_node*(t_last - t_first)/(pd_first - pd_last)
let sf_gain = (col_first - col_last)/(pd_first - pd_last)

* SILICON CAPTURES
tran 1u $&t_stop 0 20u
meas tran pdr_reset find v(pdr) at=t_reset_sample
meas tran pdr_short find v(pdr) at=t_short_sample
meas tran pdr_long find v(pdr) at=t_long_sample
let dark_short_pct = 100*tran1.node_ff*1e-15*(pdr_reset - pdr_short)/full_well
let dark_long_pct = 100*tran1.node_ff*1e-15*(pdr_reset - pdr_long)/full_well
let reset_level_mv = 1e3*(pdr_reset - supply)

let node_current_fa = 1e15*dc1.node_at_bias
let node_vdd_fa = 1e15*dc1.node_at_vdd
* The replica's error is taken as a share of silicon's dark current at the corner, where it would show.
let dark_silicon = idark_silicon + abs(dc1.node_at_bias)
let replica_error_pct = 100*abs(op1.replica - dc1.node_at_bias)/dark_silicon
echo "node_ff = $&tran1.node_ff"
echo "sf_gain = $&tran1.sf_gain"
echo "node_current_fa = $&node_current_fa"
echo "node_vdd_fa = $&node_vdd_fa"
echo "replica_error_pct = $&replica_error_pct"
echo "copy_scale = $&op1.copy_scale"
echo "reset_level_mv = $&reset_level_mv"
echo "dark_short_pct = $&dark_short_pct"
echo "dark_long_pct = $&dark_long_pct"
.endc
.end
