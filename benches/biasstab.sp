colbias line buffer stability and bias levels
.param cvcl_side=379.5
.param cvth_side=100

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 1u
RREF vdd iref 10meg
CREF vdd iref 1p

* DEVICE UNDER TEST
X1 vdd 0 iref vbn vbnc vbp vbpc vcl vth colbias

* LINE LOADS
* 288 pF is the vcl line with one bank's 320 clamps closed and 20 pF a generous vth line.
XCLV vcl 0 sky130_fd_pr__cap_mim_m3_1 w={cvcl_side} l={cvcl_side}
XCLT vth 0 sky130_fd_pr__cap_mim_m3_1 w={cvth_side} l={cvth_side}

* UNIT PROBES
* One N and one P unit under a unit-size cascode, to read back the bias contract.
XUNC dn vbnc nmid 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUN nmid vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
VDN dn 0 0.9
XUPC dp vbpc pmid vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUP pmid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
VDP dp 0 0.9

* INJECTION
* Each reference tap is driven through 1 F, and the loop gain follows from the closed-loop response as T = H/(1-H), exact for a follower whose two inputs match.
CIC x1.refcl dcl 1
VIC dcl 0 dc 0 ac 0
CIT x1.refth dth 1
VIT dth 0 dc 0 ac 0
IZC 0 vcl dc 0 ac 0
IZT 0 vth dc 0 ac 0

.control
set num_threads=1
save vbn vbnc vbp vbpc vcl vth nmid pmid vdd x1.refcl x1.refth
save vdd#branch vdn#branch vdp#branch
op
let ncas = v(nmid)
let pcas = v(vdd) - v(pmid)
let iunit_n = -1e6*i(vdn)
let iunit_p = 1e6*i(vdp)
let ibias = -1e6*i(vdd)
let vbn_v = v(vbn)
let vbnc_v = v(vbnc)
let vbp_v = v(vbp)
let vbpc_v = v(vbpc)
let vcl_v = v(vcl)
let vth_v = v(vth)
echo "vbn_v = $&vbn_v"
echo "vbnc_v = $&vbnc_v"
echo "vbp_v = $&vbp_v"
echo "vbpc_v = $&vbpc_v"
echo "vcl_v = $&vcl_v"
echo "vth_v = $&vth_v"
echo "unit_n_ua = $&iunit_n"
echo "unit_p_ua = $&iunit_p"
echo "ncas_vds_v = $&ncas"
echo "pcas_vsd_v = $&pcas"
echo "bias_ua = $&ibias"

* heavy loads
alter vic ac = 1
ac dec 40 100 1g
let tvcl = v(vcl)/v(x1.refcl) / (1 - v(vcl)/v(x1.refcl))
let tvcl_db = db(tvcl)
let tvcl_ph = 180/pi*cph(tvcl)
meas ac vcl_ugf_heavy when tvcl_db=0 fall=1
meas ac vcl_ph_heavy find tvcl_ph at=vcl_ugf_heavy
let pm = 180 + vcl_ph_heavy
echo "vcl_pm_heavy_deg = $&pm"
alter vic ac = 0
alter vit ac = 1
ac dec 40 100 1g
let tvth = v(vth)/v(x1.refth) / (1 - v(vth)/v(x1.refth))
let tvth_db = db(tvth)
let tvth_ph = 180/pi*cph(tvth)
meas ac vth_ugf_heavy when tvth_db=0 fall=1
meas ac vth_ph_heavy find tvth_ph at=vth_ugf_heavy
let pm = 180 + vth_ph_heavy
echo "vth_pm_heavy_deg = $&pm"

* light loads
alterparam cvcl_side=50
alterparam cvth_side=31.6
reset
alter vic ac = 1
alter vit ac = 0
ac dec 40 100 1g
let tvcl = v(vcl)/v(x1.refcl) / (1 - v(vcl)/v(x1.refcl))
let tvcl_db = db(tvcl)
let tvcl_ph = 180/pi*cph(tvcl)
meas ac vcl_ugf_light when tvcl_db=0 fall=1
meas ac vcl_ph_light find tvcl_ph at=vcl_ugf_light
let pm = 180 + vcl_ph_light
echo "vcl_pm_light_deg = $&pm"
alter vic ac = 0
alter vit ac = 1
ac dec 40 100 1g
let tvth = v(vth)/v(x1.refth) / (1 - v(vth)/v(x1.refth))
let tvth_db = db(tvth)
let tvth_ph = 180/pi*cph(tvth)
meas ac vth_ugf_light when tvth_db=0 fall=1
meas ac vth_ph_light find tvth_ph at=vth_ugf_light
let pm = 180 + vth_ph_light
echo "vth_pm_light_deg = $&pm"

* line impedance at the light loads
alter vit ac = 0
alter izc ac = 1
alter izt ac = 1
ac dec 40 100 1g
let zcl = mag(v(vcl))
let zth = mag(v(vth))
meas ac vcl_zmax_ohm max zcl
meas ac vth_zmax_ohm max zth
.endc
.end
