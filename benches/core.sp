drawn core bank gain match

.param tc=62.5n
.param tr=1n
.param col_reset=1.0
.param col_step=-0.2
.param vcl_level={0.444*vdd}
.param vth_level={0.556*vdd}
.param t_open={32*tc}
.param t_step={48*tc}
.param t_before={t_step-tc}
.param t_after={80*tc-tr}
.csparam t_before={t_before}
.csparam t_after={t_after}

* SUPPLIES AND REFERENCES
* vcl and vth come from the bias block's buffers, at most 300 Ohm out.
VDD vdd 0 {vdd}
VVCL vclsrc 0 {vcl_level}
RVCL vclsrc vcl 300
VVTH vthsrc 0 {vth_level}
RVTH vthsrc vth 300

* COLUMN LINE
* Both banks sample the same column step, so the two gains differ only by the drawn core.
VCOL colsrc 0 PWL(0 {col_reset} {t_step} {col_reset} {t_step+8*tc} {col_reset+col_step})
RCOL colsrc col 20k

* BUS HELD BY THE BUFFER'S RESET SWITCH
RBUS bus vcl 2k

* CORE UNDER TEST
.include "cells/core.spice"
XDUT vdd 0 col x_l x_s bus vcl vth cl_l cl_l_b hd_l hd_l_b cl_s cl_s_b hd_s hd_s_b out_l out_l_b out_s out_s_b
+ cmp pwr_b sat core
XSAT sat 0 0 vdd vdd sat_load sky130_fd_sc_hd__inv_2

* CONTROL LINES
* Hold switches closed throughout, clamps open at t_open, output switches and comparator off.
VHIGH high 0 {vdd}
VLOW low 0 0
VCL clsrc 0 PWL(0 {vdd} {t_open} {vdd} {t_open+tr} 0)
VCL_B clbsrc 0 PWL(0 0 {t_open} 0 {t_open+tr} {vdd})
XBCL_L clsrc 0 0 vdd vdd cl_l sky130_fd_sc_hd__buf_2
XBCL_L_B clbsrc 0 0 vdd vdd cl_l_b sky130_fd_sc_hd__buf_2
XBCL_S clsrc 0 0 vdd vdd cl_s sky130_fd_sc_hd__buf_2
XBCL_S_B clbsrc 0 0 vdd vdd cl_s_b sky130_fd_sc_hd__buf_2
XBHD_L high 0 0 vdd vdd hd_l sky130_fd_sc_hd__buf_2
XBHD_L_B low 0 0 vdd vdd hd_l_b sky130_fd_sc_hd__buf_2
XBHD_S high 0 0 vdd vdd hd_s sky130_fd_sc_hd__buf_2
XBHD_S_B low 0 0 vdd vdd hd_s_b sky130_fd_sc_hd__buf_2
XBOUT_L low 0 0 vdd vdd out_l sky130_fd_sc_hd__buf_2
XBOUT_L_B high 0 0 vdd vdd out_l_b sky130_fd_sc_hd__buf_2
XBOUT_S low 0 0 vdd vdd out_s sky130_fd_sc_hd__buf_2
XBOUT_S_B high 0 0 vdd vdd out_s_b sky130_fd_sc_hd__buf_2
XBCMP low 0 0 vdd vdd cmp sky130_fd_sc_hd__buf_2
XBPWR low 0 0 vdd vdd pwr_b sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(col) v(x_l) v(x_s)
tran 1n 5u 0 2n

* GAINS
meas tran col0 find v(col) at=$&t_before
meas tran col1 find v(col) at=$&t_after
meas tran xl0 find v(x_l) at=$&t_before
meas tran xl1 find v(x_l) at=$&t_after
meas tran xs0 find v(x_s) at=$&t_before
meas tran xs1 find v(x_s) at=$&t_after
let gain_long = (xl1 - xl0)/(col1 - col0)
let gain_short = (xs1 - xs0)/(col1 - col0)
let mismatch = 100*(gain_long/gain_short - 1)
let gain_match_pct = abs(mismatch)
echo "gain_long = $&gain_long"
echo "gain_short = $&gain_short"
echo "gain_mismatch_pct = $&mismatch"
echo "gain_match_pct = $&gain_match_pct"
.endc
.end
