photodiode model on a known capacitor

.include header.spice
.include photodiode.spice
.option gmin=1e-18

CPD pd 0 10f
XPH pd 0 photo iph=1n idark=0
.ic v(pd)=1.5

.control
tran 1n 2u
meas tran pd_start find v(pd) at=0.5u
meas tran pd_end find v(pd) at=1.5u
let slope = (pd_start - pd_end)/1u
echo "slope = $&slope"
.endc
.end
