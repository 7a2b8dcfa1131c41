model block: charge-to-column curve of the read pixel on a loaded column

.include @ROOT@/benches/wire.spice

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/photodiode.spice

.param iph_ramp=@RAMP@   $ 62 mV/us on 16 fF at 1 nA, the column lags by a nearly constant 1 mV
.param t_release=2u t_sample=2.125u t_stop=@STOP@
.csparam t_sample={t_sample} t_stop={t_stop}

* The default gmin of 1e-12 S across the kit photodiode draws pA, as much as a dark current.
.option gmin=1e-16

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IREF vdd irefsrc 1u
RREF irefsrc vdd 10meg
CREF irefsrc 0 1p
RIREF irefsrc iref 1k
@COLBIAS@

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
@IDLE@

* COLUMN SINK AND LINE
XSINK vdd 0 col vbn vbnc pwr park vcl colsink
XWIRE col 0 colwire

* NEXT STAGE
* Both banks track with their clamps closed, as during a capture.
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
set wr_singlescale
set wr_vecnames

* RAMP FROM THE SAMPLED RESET LEVEL
save v(pd) v(col)
tran 10n $&t_stop $&t_sample 20n
wrdata @CURVE@ v(pd) v(col)
echo "curve_written = 1"
.endc
.end
