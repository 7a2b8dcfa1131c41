photodiode model against a replica of the pd node built beside it

.include header.spice
.include photodiode.spice
.option gmin=1e-18

* MODEL ON HELD NODES
VLOW low 0 1.0
XLOW low 0 photo idark=0
VHIGH high 0 1.7
XHIGH high 0 photo idark=0

* REFERENCE REPLICA
VREF ref 0 {vdd-replica_drop}
VREFDD refvdd 0 {vdd}
XREFJ 0 ref sky130_fd_pr__model__parasitic__diode_pd2nw area=9 perim=12
XREFR ref refvdd refvdd refvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
op
let model_low = -i(vlow)
let model_high = -i(vhigh)
let reference = -i(vref)
echo "model_low = $&model_low"
echo "model_high = $&model_high"
echo "reference = $&reference"
.endc
.end
