photodiode model currents against pd

.include header.spice
.include photodiode.spice
.option gmin=1e-18

VPD pd 0 1.0
XPH pd 0 photo iph=1n idark=0
VDK dk 0 1.0
XDK dk 0 photo idark=2n
VND nd 0 1.0
XND nd 0 photo idark=0

.control
op
let light = -i(vpd) + i(vnd)
let dark = -i(vdk) + i(vnd)
let node = -i(vnd)
echo "light_reverse = $&light"
echo "dark_reverse = $&dark"
echo "node_reverse = $&node"

alter vpd dc = -0.18
alter vdk dc = -0.18
alter vnd dc = -0.18
op
let light = -i(vpd) + i(vnd)
let dark = -i(vdk) + i(vnd)
let node = -i(vnd)
echo "light_knee = $&light"
echo "dark_knee = $&dark"
echo "node_knee = $&node"

alter vpd dc = -0.3
alter vdk dc = -0.3
alter vnd dc = -0.3
op
let light = -i(vpd) + i(vnd)
let node = -i(vnd)
echo "light_forward = $&light"
echo "node_forward = $&node"
.endc
.end
