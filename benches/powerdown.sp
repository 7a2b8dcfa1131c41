column supply current in power-down
.include "benches/wire.spice"

* The default gmin of 1e-12 S across the kit photodiode draws pA, as much as a dark current.
.option gmin=1e-16
* Gear integration, because the trapezoidal rule rang the supply current by 7 uA at every step of the output phases.
.option method=gear

.param tsleep=20u
.param tstop=40u
.param tavg=2u
.csparam tsleep={tsleep}
.csparam tstop={tstop}
.csparam tavg={tavg}

.include "cells/column.spice"
.include "cells/core.spice"
.include "benches/photodiode.spice"
.include "build/copy15_pixel3t.spice"

* SUPPLIES
* The column under test has its own source, so its idle current is read alone. The pixels, the bias and the adc switch sit on others.
VCOL vddc 0 {vdd}
VDD vdd 0 {vdd}
VBIAS vddb 0 {vdd}

* REFERENCE CURRENT
IREF vddb iref 1u
RREF vddb iref 10meg
CREF iref 0 1p

* BIAS, ONE PER ARRAY
XBIAS vddb 0 iref vbn vbnc vbp vbpc vcl vth sleep colbias

* LINE DRIVERS
* Power-down as at the end of a row: pwr off, park on, sel off, banks holding, bus held at vcl. colbias is awake
* at first, as in the wake time before a row, and sleeps from tsleep, so the column is read both ways. An operating point
* with colbias asleep leaves its held nodes floating and fails at ss_cold.
.subckt driver in out out_b vdd vss
XB in vss vss vdd vdd out sky130_fd_sc_hd__buf_2
XI in vss vss vdd vdd out_b sky130_fd_sc_hd__inv_2
.ends driver
VHI hi 0 {vdd}
VLO lo 0 0
XDPWR lo pwr pwr_b vdd 0 driver
XDPARK hi park park_b vdd 0 driver
XDSEL lo sel sel_b vdd 0 driver
XDRST hi rst_b rst vdd 0 driver
XDCLL lo cl_l cl_l_b vdd 0 driver
XDHDL lo hd_l hd_l_b vdd 0 driver
XDCLS lo cl_s cl_s_b vdd 0 driver
XDHDS lo hd_s hd_s_b vdd 0 driver
XDCMP lo cmp cmp_b vdd 0 driver
XDORST hi orst orst_b vdd 0 driver
XDOPH1 lo oph1 oph1_b vdd 0 driver
XDOPH2 lo oph2 oph2_b vdd 0 driver
XDADC lo adc adc_b vdd 0 driver
VSLEEPS sleeps 0 PWL(0 0 {tsleep} 0 {tsleep+1n} {vdd})
XDSLEEP sleeps sleep sleep_b vdd 0 driver

* PIXELS
XPIX vdd 0 pd sel rst_b col pixel3t
XDARK pd 0 photo
XPIXI vdd 0 pdi sel rst_b col copy15_pixel3t
XWIRE col 0 colwire
XDARKI pdi 0 photo m=15

* COLUMN UNDER TEST
XCOL vddc 0 col bus aout x_l x_s sat vbn vbnc vbp vbpc vcl vth pwr pwr_b park
+ cl_l cl_l_b hd_l hd_l_b cl_s cl_s_b hd_s hd_s_b cmp orst orst_b oph1 oph2 column

* ADC SAMPLING LOAD
XSN aout adc adcap 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSP aout adc_b adcap vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCADC adcap 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* The saturation latch is started in a state, because a symmetric operating point leaves it metastable with its output at mid-rail.
.ic v(pd)=1.0 v(pdi)=1.0 v(x_l)=0.9 v(x_s)=0.9 v(adcap)=0.9
.tran 10n {tstop} 0 50n

.control
set num_threads=1
save vcol#branch vbias#branch
run

* COLBIAS AWAKE
let t_from = tsleep - tavg
meas tran i_col avg vcol#branch from=$&t_from to=$&tsleep
meas tran i_bias avg vbias#branch from=$&t_from to=$&tsleep
let idle = -i_col * 1e9
let bias = -i_bias * 1e6
echo "idle_na = $&idle"
echo "bias_ua = $&bias"

* COLBIAS IN STANDBY
let t_from = tstop - tavg
meas tran i_col_standby avg vcol#branch from=$&t_from to=$&tstop
meas tran i_bias_standby avg vbias#branch from=$&t_from to=$&tstop
let idle_standby = -i_col_standby * 1e9
let bias_standby = -i_bias_standby * 1e6
let array_sleep = idle_standby + 1e3 * bias_standby / 320
echo "idle_standby_na = $&idle_standby"
echo "bias_standby_ua = $&bias_standby"
echo "array_sleep_na_per_column = $&array_sleep"
.endc
.end
