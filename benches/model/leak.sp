model block: net current out of the photodiode node against its voltage, reset off

.include @ROOT@/benches/wire.spice

.include @HEADER@
.include @NETLIST@

* The default gmin of 1e-12 S across the kit photodiode draws pA, as much as a dark current.
.option gmin=1e-16

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IREF vdd irefsrc 1u
RREF irefsrc vdd 10meg
CREF irefsrc 0 1p
RIREF irefsrc iref 1k
@COLBIAS@

* PIXEL WITH ITS NODE HELD
* VPD supplies what the junction and the reset device's off current take from pd.
VSEL selsrc 0 {vdd}
RSEL selsrc sel 1k
RRST selsrc rst_b 1k
VPD pdsrc 0 {vdd}
RPD pdsrc pd 1
XPIX vdd 0 pd sel rst_b col pixel3t
XSINK vdd 0 col vbn vbnc pwr park vcl colsink
XWIRE col 0 colwire
VPWR pwr 0 {vdd}
VPARK park 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let top = @TOP@
let bottom = @BOTTOM@
dc vpd $&bottom $&top 5m
let node_current = -i(vpd)
wrdata @LEAK@ node_current
echo "leak_written = 1"
.endc
.end
