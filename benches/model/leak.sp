model block: net current out of the photodiode node against its voltage, reset off

.include @HEADER@
.include @NETLIST@

* The default gmin across the kit diode drains pd by as much as the corner's dark current.
.option gmin=1e-15

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IREF vdd irefsrc 1u
RREF irefsrc vdd 10meg
CREF irefsrc 0 1p
RIREF irefsrc iref 1k
XBIAS vdd 0 iref vbn vbnc vbp vbpc vcl vth colbias

* PIXEL WITH ITS NODE HELD
* VPD supplies what the junction and the reset device's off current take from pd.
VSEL selsrc 0 {vdd}
RSEL selsrc sel 1k
RRST selsrc rst_b 1k
VPD pdsrc 0 {vdd}
RPD pdsrc pd 1
XPIX vdd 0 pd sel rst_b col pixel3t
XSINK vdd 0 col vbn vbnc pwr park vcl colsink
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
