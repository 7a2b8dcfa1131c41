model block: charge-to-column curve of the read pixel on a loaded column

.include @ROOT@/benches/wire.spice

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/photodiode.spice
.include @ROOT@/build/copy319_column.spice
.include @ROOT@/build/copy319_pixel3t.spice
.include @KIT@

.param iph_ramp=@RAMP@   $ 62 mV/us on 16 fF at 1 nA, the column lags by a nearly constant 1 mV
.param t_release=@RELEASE@ t_sample=@SAMPLE@ t_stop=@STOP@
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
VSEL sel_in 0 {vdd}
VRST rst_in 0 PULSE(0 {vdd} {t_release} 5n 5n 1 2)
VPWR pwr 0 {vdd}
VPARK park 0 0
VSELI sel_idle 0 0
VRSTI rst_idle 0 {vdd}

* ROW LINES AS THE ARRAY DRIVES THEM
* A kit buffer drives each row line with the row's other 319 pixels on it, so that the reset and select edges, and
* the charge that they put on pd, are those of the chained transient.
XDSEL sel_in 0 0 vdd vdd sel sky130_fd_sc_hd__buf_4
XDRST rst_in 0 0 vdd vdd rst_b sky130_fd_sc_hd__buf_4
XPIXM vdd 0 pdm sel rst_b colm copy319_pixel3t
XDARKM pdm 0 photo m=319
XSINKM vdd 0 colm vbn vbnc pwr park vcl copy319_colsink
CWIREM colm 0 {319*240f}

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
