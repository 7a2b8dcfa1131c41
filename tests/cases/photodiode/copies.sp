photodiode model copies with m

.include header.spice
.include photodiode.spice
.option gmin=1e-18

VONE one 0 1.5
XONE one 0 photo idark=0
VTWO two 0 1.5
XTWO two 0 photo idark=0 m=2
VMANY many 0 1.5
XMANY many 0 photo idark=0 m=319
@OTHERS@

.control
op
let scale = 1 + (i(vmany) - i(vone))/(i(vtwo) - i(vone))
echo "scale = $&scale"
.endc
.end
