long-to-short cds bank gain mismatch

.include "benches/wire.spice"

* The default gmin of 1e-12 S across the kit photodiode draws pA, as much as a dark current.
.option gmin=1e-16

.param tc=62.5n
.param tr=1n
.param row={144*tc}
.param pd_reset={vdd-0.1}
.param pd_signal={vdd-0.35}

* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
IREF vdd iref 1u
RREF vdd iref 10meg
CREF vdd iref 1p
XBIAS vdd 0 iref vbn vbnc vbp vbpc vcl vth 0 colbias

* ROW LINES HELD STATIC
XPWR selsrc 0 0 vdd vdd pwr sky130_fd_sc_hd__buf_2
XPWRB lowsrc 0 0 vdd vdd pwr_b sky130_fd_sc_hd__buf_2
XPARK lowsrc 0 0 vdd vdd park sky130_fd_sc_hd__buf_2
VLOW lowsrc 0 0

* COLUMN
* The first row holds the photodiode node at the reset level and gives each bank's offset. The second row
* steps the column by the same amount in front of each bank.
VPD pdsrc 0 PWL(0 {pd_reset} {row-8*tc} {pd_reset} {row-8*tc+tr} {pd_signal} {row+17*tc} {pd_signal}
+ {row+17*tc+tr} {pd_reset} {row+40*tc} {pd_reset} {row+40*tc+tr} {pd_signal} {row+66*tc} {pd_signal}
+ {row+66*tc+tr} {pd_reset})
RPD pdsrc pd 20k                             $ drives the photodiode node with reset held off
XPIX vdd 0 pd sel rst_b col pixel3t
XSEL selsrc 0 0 vdd vdd sel sky130_fd_sc_hd__buf_2
XRST selsrc 0 0 vdd vdd rst_b sky130_fd_sc_hd__buf_2
VSEL selsrc 0 {vdd}

* COLUMN SINK
XSINK vdd 0 col vbn vbnc pwr park vcl colsink
XWIRE col 0 colwire

* CORE UNDER TEST
.include "cells/core.spice"
XDUT vdd 0 col x_l x_s bus vcl vth cl_l cl_l_b hd_l hd_l_b cl_s cl_s_b hd_s hd_s_b out_l out_l_b out_s out_s_b
+ cmp pwr_b sat core
XSAT sat 0 0 vdd vdd sat_load sky130_fd_sc_hd__inv_2

* OUTPUT BUFFER
XOTA vdd 0 bus aout aout vbp vbpc vbn vbnc pwr pwr_b orst orst_b vcl ota

* CONTROL LINES
* Each out closes a quarter clock after orst opens, so a bank never sees vcl through the bus.
VPCL_L cl_l_in 0 PWL(0 {vdd} {16*tc} {vdd} {16*tc+tr} 0 {row} 0 {row+tr} {vdd} {row+16*tc} {vdd}
+ {row+16*tc+tr} 0)
VPCL_L_B cl_l_b_in 0 PWL(0 0 {16*tc} 0 {16*tc+tr} {vdd} {row} {vdd} {row+tr} 0 {row+16*tc} 0
+ {row+16*tc+tr} {vdd})
XBCL_L cl_l_in 0 0 vdd vdd cl_l sky130_fd_sc_hd__buf_2
XBCL_L_B cl_l_b_in 0 0 vdd vdd cl_l_b sky130_fd_sc_hd__buf_2

VPHD_L hd_l_in 0 PWL(0 {vdd} {35*tc} {vdd} {35*tc+tr} 0 {row} 0 {row+tr} {vdd} {row+35*tc} {vdd}
+ {row+35*tc+tr} 0)
VPHD_L_B hd_l_b_in 0 PWL(0 0 {35*tc} 0 {35*tc+tr} {vdd} {row} {vdd} {row+tr} 0 {row+35*tc} 0
+ {row+35*tc+tr} {vdd})
XBHD_L hd_l_in 0 0 vdd vdd hd_l sky130_fd_sc_hd__buf_2
XBHD_L_B hd_l_b_in 0 0 vdd vdd hd_l_b sky130_fd_sc_hd__buf_2

VPCL_S cl_s_in 0 PWL(0 0 {36*tc} 0 {36*tc+tr} {vdd} {65*tc} {vdd} {65*tc+tr} 0 {row+36*tc} 0
+ {row+36*tc+tr} {vdd} {row+65*tc} {vdd} {row+65*tc+tr} 0)
VPCL_S_B cl_s_b_in 0 PWL(0 {vdd} {36*tc} {vdd} {36*tc+tr} 0 {65*tc} 0 {65*tc+tr} {vdd} {row+36*tc} {vdd}
+ {row+36*tc+tr} 0 {row+65*tc} 0 {row+65*tc+tr} {vdd})
XBCL_S cl_s_in 0 0 vdd vdd cl_s sky130_fd_sc_hd__buf_2
XBCL_S_B cl_s_b_in 0 0 vdd vdd cl_s_b sky130_fd_sc_hd__buf_2

VPHD_S hd_s_in 0 PWL(0 0 {36*tc} 0 {36*tc+tr} {vdd} {84*tc} {vdd} {84*tc+tr} 0 {row+36*tc} 0
+ {row+36*tc+tr} {vdd} {row+84*tc} {vdd} {row+84*tc+tr} 0)
VPHD_S_B hd_s_b_in 0 PWL(0 {vdd} {36*tc} {vdd} {36*tc+tr} 0 {84*tc} 0 {84*tc+tr} {vdd} {row+36*tc} {vdd}
+ {row+36*tc+tr} 0 {row+84*tc} 0 {row+84*tc+tr} {vdd})
XBHD_S hd_s_in 0 0 vdd vdd hd_s sky130_fd_sc_hd__buf_2
XBHD_S_B hd_s_b_in 0 0 vdd vdd hd_s_b sky130_fd_sc_hd__buf_2

VPOUT_L out_l_in 0 PWL(0 0 {87.25*tc} 0 {87.25*tc+tr} {vdd} {112*tc} {vdd} {112*tc+tr} 0 {row+87.25*tc} 0
+ {row+87.25*tc+tr} {vdd} {row+112*tc} {vdd} {row+112*tc+tr} 0)
VPOUT_L_B out_l_b_in 0 PWL(0 {vdd} {87.25*tc} {vdd} {87.25*tc+tr} 0 {112*tc} 0 {112*tc+tr} {vdd}
+ {row+87.25*tc} {vdd} {row+87.25*tc+tr} 0 {row+112*tc} 0 {row+112*tc+tr} {vdd})
XBOUT_L out_l_in 0 0 vdd vdd out_l sky130_fd_sc_hd__buf_2
XBOUT_L_B out_l_b_in 0 0 vdd vdd out_l_b sky130_fd_sc_hd__buf_2

VPOUT_S out_s_in 0 PWL(0 0 {113.25*tc} 0 {113.25*tc+tr} {vdd} {138*tc} {vdd} {138*tc+tr} 0
+ {row+113.25*tc} 0 {row+113.25*tc+tr} {vdd} {row+138*tc} {vdd} {row+138*tc+tr} 0)
VPOUT_S_B out_s_b_in 0 PWL(0 {vdd} {113.25*tc} {vdd} {113.25*tc+tr} 0 {138*tc} 0 {138*tc+tr} {vdd}
+ {row+113.25*tc} {vdd} {row+113.25*tc+tr} 0 {row+138*tc} 0 {row+138*tc+tr} {vdd})
XBOUT_S out_s_in 0 0 vdd vdd out_s sky130_fd_sc_hd__buf_2
XBOUT_S_B out_s_b_in 0 0 vdd vdd out_s_b sky130_fd_sc_hd__buf_2

VPORST orst_in 0 PWL(0 {vdd} {87*tc} {vdd} {87*tc+tr} 0 {112.25*tc} 0 {112.25*tc+tr} {vdd} {113*tc} {vdd}
+ {113*tc+tr} 0 {138*tc} 0 {138*tc+tr} {vdd} {row+87*tc} {vdd} {row+87*tc+tr} 0 {row+112.25*tc} 0
+ {row+112.25*tc+tr} {vdd} {row+113*tc} {vdd} {row+113*tc+tr} 0 {row+138*tc} 0 {row+138*tc+tr} {vdd})
VPORST_B orst_b_in 0 PWL(0 0 {87*tc} 0 {87*tc+tr} {vdd} {112.25*tc} {vdd} {112.25*tc+tr} 0 {113*tc} 0
+ {113*tc+tr} {vdd} {138*tc} {vdd} {138*tc+tr} 0 {row+87*tc} 0 {row+87*tc+tr} {vdd} {row+112.25*tc} {vdd}
+ {row+112.25*tc+tr} 0 {row+113*tc} 0 {row+113*tc+tr} {vdd} {row+138*tc} {vdd} {row+138*tc+tr} 0)
XBORST orst_in 0 0 vdd vdd orst sky130_fd_sc_hd__buf_2
XBORST_B orst_b_in 0 0 vdd vdd orst_b sky130_fd_sc_hd__buf_2

VPCMP cmp_in 0 PWL(0 0 {85*tc} 0 {85*tc+tr} {vdd} {86*tc} {vdd} {86*tc+tr} 0 {row+85*tc} 0
+ {row+85*tc+tr} {vdd} {row+86*tc} {vdd} {row+86*tc+tr} 0)
XBCMP cmp_in 0 0 vdd vdd cmp sky130_fd_sc_hd__buf_2

* ADC SAMPLING SWITCH AND LOAD
* The ADC takes each sample as its switch opens, at clocks 86 (S0), 111 (S1) and 137 (S2).
XADCN aout adc adcap 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XADCP aout adc_b adcap vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XADC adcap 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6   $ 2 pF
VPADC adc_in 0 PWL(0 0 {50*tc} 0 {50*tc+tr} {vdd} {86*tc} {vdd} {86*tc+tr} 0 {87*tc} 0 {87*tc+tr} {vdd}
+ {111*tc} {vdd} {111*tc+tr} 0 {113*tc} 0 {113*tc+tr} {vdd} {137*tc} {vdd} {137*tc+tr} 0 {row+50*tc} 0
+ {row+50*tc+tr} {vdd} {row+86*tc} {vdd} {row+86*tc+tr} 0 {row+87*tc} 0 {row+87*tc+tr} {vdd} {row+111*tc}
+ {vdd} {row+111*tc+tr} 0 {row+113*tc} 0 {row+113*tc+tr} {vdd} {row+137*tc} {vdd} {row+137*tc+tr} 0)
VPADC_B adc_b_in 0 PWL(0 {vdd} {50*tc} {vdd} {50*tc+tr} 0 {86*tc} 0 {86*tc+tr} {vdd} {87*tc} {vdd} {87*tc+tr}
+ 0 {111*tc} 0 {111*tc+tr} {vdd} {113*tc} {vdd} {113*tc+tr} 0 {137*tc} 0 {137*tc+tr} {vdd} {row+50*tc} {vdd}
+ {row+50*tc+tr} 0 {row+86*tc} 0 {row+86*tc+tr} {vdd} {row+87*tc} {vdd} {row+87*tc+tr} 0 {row+111*tc} 0
+ {row+111*tc+tr} {vdd} {row+113*tc} {vdd} {row+113*tc+tr} 0 {row+137*tc} 0 {row+137*tc+tr} {vdd})
XBADC adc_in 0 0 vdd vdd adc sky130_fd_sc_hd__buf_2
XBADC_B adc_b_in 0 0 vdd vdd adc_b sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(aout) v(adcap) v(col) v(x_l) v(x_s) v(sat)
tran 1n 18u 0 2n
let tc = 62.5n
let row = 144*tc
let first = 0
let dl_still = 0
let ds_still = 0
let cl_still = 0
let cs_still = 0

* READ BOTH ROWS
* The first pass keeps the still row's differences, and the second subtracts them from the step row's.
repeat 2
  let t = first + 86*tc + 20e-9
  meas tran s0 find v(adcap) at=$&t
  let t = first + 111*tc + 20e-9
  meas tran s1 find v(adcap) at=$&t
  let t = first + 137*tc + 20e-9
  meas tran s2 find v(adcap) at=$&t
  let t = first + 16*tc
  meas tran col_l0 find v(col) at=$&t
  let t = first + 35*tc
  meas tran col_l1 find v(col) at=$&t
  let t = first + 65*tc
  meas tran col_s0 find v(col) at=$&t
  let t = first + 84*tc
  meas tran col_s1 find v(col) at=$&t
  let dl = s1 - s0 - dl_still
  let ds = s2 - s0 - ds_still
  let cl = col_l1 - col_l0 - cl_still
  let cs = col_s1 - col_s0 - cs_still
  let dl_still = s1 - s0
  let ds_still = s2 - s0
  let cl_still = col_l1 - col_l0
  let cs_still = col_s1 - col_s0
  let first = row
end

let gain_long = dl/cl
let gain_short = ds/cs
let mismatch_pct = 100*(gain_long/gain_short - 1)
echo "gain_long = $&gain_long"
echo "gain_short = $&gain_short"
echo "mismatch_pct = $&mismatch_pct"
.endc
.end
