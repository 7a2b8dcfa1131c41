bank L hold droop over the real mid-row sleep

.include "benches/wire.spice"
.include "cells/core.spice"

* Junction leakage on the held nodes is a fraction of a femtoampere, so gmin must sit far below it.
.option gmin=1e-21
.option method=gear

.param tc=62.5n
.param tr=1n
.param t_hold={35*tc}
.param t_sleep={36*tc}
.param t_held={t_hold+50n}
.param t_first={t_hold+1u}
.param t_last={t_hold+1.875m}
.param pd_reset={vdd-0.05}
.param swing=0.3
.param pd_signal={pd_reset-swing}
.csparam t_held={t_held}
.csparam t_first={t_first}
.csparam t_last={t_last}

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IREF vdd iref 1u
RREF vdd iref 10meg
CREF vdd iref 1p
XBIAS vdd 0 iref vbn vbnc vbp vbpc vcl vth 0 colbias

* PIXEL AND COLUMN
* The photodiode node is driven from the signal level to the reset level, as in a read of a lit pixel, once at
* mid-swing and once near the 0.8 V swing that saturates the column.
VPD pdsrc 0 PWL(0 {pd_signal} {20*tc} {pd_signal} {20*tc+tr} {pd_reset})
RPD pdsrc pd 20k
XPIX vdd 0 pd sel vdd col pixel3t
XSINK vdd 0 col vbn vbnc pwr park vcl colsink
XWIRE col 0 colwire

* ROW LINES
* After the hold opens the column sleeps, parked at vcl, for the silicon short capture of 1.875 ms.
VPWR pwr_in 0 PWL(0 {vdd} {t_sleep} {vdd} {t_sleep+tr} 0)
XBPWR pwr_in 0 0 vdd vdd pwr sky130_fd_sc_hd__buf_2
XIPWR pwr_in 0 0 vdd vdd pwr_b sky130_fd_sc_hd__inv_2
XBSEL pwr_in 0 0 vdd vdd sel sky130_fd_sc_hd__buf_2
XIPARK pwr_in 0 0 vdd vdd park sky130_fd_sc_hd__inv_2

* BANK L CLAMP AND HOLD
VCLL cl_in 0 PWL(0 {vdd} {16*tc} {vdd} {16*tc+tr} 0)
XBCLL cl_in 0 0 vdd vdd cl_l sky130_fd_sc_hd__buf_2
XICLL cl_in 0 0 vdd vdd cl_l_b sky130_fd_sc_hd__inv_2
VHDL hd_in 0 PWL(0 {vdd} {t_hold} {vdd} {t_hold+tr} 0)
XBHDL hd_in 0 0 vdd vdd hd_l sky130_fd_sc_hd__buf_2
XIHDL hd_in 0 0 vdd vdd hd_l_b sky130_fd_sc_hd__inv_2

* BANK S, OUTPUT SWITCHES AND COMPARATOR CLOCK HELD
VLOW low 0 0
XBLOW low 0 0 vdd vdd off sky130_fd_sc_hd__buf_2
XILOW low 0 0 vdd vdd off_b sky130_fd_sc_hd__inv_2

* CORE AND OUTPUT BUFFER
* orst holds the bus at vcl while the banks hold, as in the row.
XCORE vdd 0 col x_l x_s bus vcl vth cl_l cl_l_b hd_l hd_l_b off off_b off off_b off off_b off off_b off pwr_b sat core
XSAT sat 0 0 vdd vdd sat_load sky130_fd_sc_hd__inv_2
XOTA vdd 0 bus aout aout vbp vbpc vbn vbnc pwr pwr_b off_b off vcl ota

.control
set num_threads=1
save v(x_l) v(col) v(vcl)
tran 1n 1.879m 0 10u
meas tran x_l_first find v(x_l) at=t_first
meas tran x_l_last find v(x_l) at=t_last
meas tran vcl_first find v(vcl) at=t_first
let droop = 1e3*abs(x_l_first - x_l_last)
let step = x_l_first - vcl_first
echo "x_l_step_mid_v = $&step"
echo "droop_mid_mv = $&droop"

* FEEDTHROUGH OF THE PARKING COLUMN
* The column falls to vcl as the row sleeps, and the off hold switch couples that step into the floating side of C_C.
meas tran x_l_held find v(x_l) at=t_held
meas tran col_held find v(col) at=t_held
meas tran col_parked find v(col) at=t_first
let feedthrough = 1e3*(x_l_first - x_l_held)/(col_parked - col_held)
echo "feedthrough_mv_per_v = $&feedthrough"

* NEAR SATURATION
alterparam swing=0.7
reset
tran 1n 1.879m 0 10u
meas tran x_l_first find v(x_l) at=t_first
meas tran x_l_last find v(x_l) at=t_last
meas tran vcl_first find v(vcl) at=t_first
let droop = 1e3*abs(x_l_first - x_l_last)
let step = x_l_first - vcl_first
echo "x_l_step_full_v = $&step"
echo "droop_full_mv = $&droop"
.endc
.end
