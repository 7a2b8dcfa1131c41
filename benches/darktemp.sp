aurcol dark share against temperature, from silicon's own pd node current of a dark pixel

.include photodiode.spice

* The default gmin of 1e-12 S across the photodiode draws pA, as much as a dark current.
.option gmin=1e-18

.csparam supply={vdd} replica_drop={replica_drop}

* SUPPLY
VDD vdd 0 {vdd}

* DARK PIXEL, NODE HELD
* A dark pixel's pd stays near its reset level, where the bench photodiode's replica is held. Its follower drives a
* resistor, because with the select off its source floats.
VPD pd 0 {vdd-replica_drop}
VSEL sel 0 0
VRST rst_b 0 {vdd}
RCOL col 0 1meg
XPIX vdd 0 pd sel rst_b col pixel3t

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vpd)

* NET NODE CURRENT, 0 TO 70 C
* Positive current leaves pd (it discharges the node like light), negative current fills it.
dc temp 0 70 2
let node_current = -i(vpd)
wrdata darktemp.txt node_current
.endc
.end
