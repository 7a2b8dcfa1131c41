Bit order of the sequencer's d_cosim vector against the frame table

.param vdd=1.8

* INPUTS
VRSTN rstn 0 PWL(0 0 100n 0 101n {vdd})
VSTART start 0 PWL(0 0 160n 0 161n {vdd} 230n {vdd} 231n 0)
VSAT sat 0 0

* SEQUENCER IN ICARUS
AIN [rstn start sat] [d_rstn d_start d_sat] tologic
.model tologic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
ASEQ [d_rstn d_start d_sat] [d_pwr d_park d_cl_l d_hd_l d_cl_s d_hd_s d_cmp d_orst d_oph1 d_oph2 d_adc d_lf d_busy
+ d_bias_sleep d_sel0 d_sel1 d_sel2 d_sel3 d_sel4 d_sel5 d_sel6 d_sel7
+ d_rstb0 d_rstb1 d_rstb2 d_rstb3 d_rstb4 d_rstb5 d_rstb6 d_rstb7] rowseq
.model rowseq d_cosim simulation="ivlng" sim_args=["build/rowseq_cosim.vvp"] irreversible=1 delay=5n
AOUT [d_pwr d_busy d_bias_sleep d_sel0 d_sel3 d_sel7 d_rstb0 d_rstb4 d_rstb7 d_cl_l]
+ [pwr busy bias_sleep sel0 sel3 sel7 rstb0 rstb4 rstb7 cl_l] toanalog
.model toanalog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=5n t_fall=5n)
RL1 pwr 0 1meg
RL2 busy 0 1meg
RL3 bias_sleep 0 1meg
RL4 sel0 0 1meg
RL5 sel3 0 1meg
RL6 sel7 0 1meg
RL7 rstb0 0 1meg
RL8 rstb4 0 1meg
RL9 rstb7 0 1meg
RL10 cl_l 0 1meg

.control
set num_threads=1
tran 10n 110u 0 4n

* FIRST EDGES IN CLOCKS FROM THE FRAME START
* A 139-clock row, four lead-in rows and each frame reset released 90 clocks into its slot.
let half = 0.9
meas tran t_busy when v(busy)=$&half rise=1
meas tran t_pwr when v(pwr)=$&half rise=1
meas tran t_bias when v(bias_sleep)=$&half fall=1
meas tran t_sel0 when v(sel0)=$&half rise=1
meas tran t_sel3 when v(sel3)=$&half rise=1
meas tran t_sel7 when v(sel7)=$&half rise=1
meas tran t_rstb0 when v(rstb0)=$&half rise=1 td=300n
meas tran t_rstb4 when v(rstb4)=$&half rise=1 td=300n
meas tran t_rstb7 when v(rstb7)=$&half rise=1 td=300n
meas tran t_cl_l when v(cl_l)=$&half fall=1
let clock = 62.5e-9
let pwr_clocks = (t_pwr - t_busy) / clock
let bias_clocks = (t_bias - t_busy) / clock
let sel0_clocks = (t_sel0 - t_busy) / clock
let sel3_clocks = (t_sel3 - t_busy) / clock
let sel7_clocks = (t_sel7 - t_busy) / clock
let release0_clocks = (t_rstb0 - t_busy) / clock
let release4_clocks = (t_rstb4 - t_busy) / clock
let release7_clocks = (t_rstb7 - t_busy) / clock
let cl_l_clocks = (t_cl_l - t_busy) / clock
echo "pwr_clocks = $&pwr_clocks (556)"
echo "bias_wake_clocks = $&bias_clocks (524)"
echo "sel0_clocks = $&sel0_clocks (556)"
echo "sel3_clocks = $&sel3_clocks (973)"
echo "sel7_clocks = $&sel7_clocks (1529)"
echo "release0_clocks = $&release0_clocks (90)"
echo "release4_clocks = $&release4_clocks (646)"
echo "release7_clocks = $&release7_clocks (1063)"
echo "cl_l_clocks = $&cl_l_clocks (572)"
.endc
.end
