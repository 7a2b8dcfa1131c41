photodiode model with no corner dark current defined

.include header_bare.spice
.include photodiode.spice

VPD pd 0 1.0
XPH pd 0 photo

.control
op
let current = -i(vpd)
echo "current = $&current"
.endc
.end
