model schedule: the sequencer's lines alone, as the chained transient will see them

.param vdd=@VDD@

* RESET AND START
VRSTN rstn 0 PWL(0 0 100n 0 101n {vdd})
VSTART start 0 PWL(0 0 160n 0 161n {vdd} 230n {vdd} 231n 0)
VSAT sat 0 0

* SEQUENCER IN ICARUS
AIN [rstn start sat] [d_rstn d_start d_sat] tologic
.model tologic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
ASEQ [d_rstn d_start d_sat] [@DIGITAL@] rowseq
.model rowseq d_cosim simulation="ivlng" sim_args=["@VVP@"] irreversible=1 delay=@DELAY@
AOUT [@DIGITAL@] [@LINES@] toanalog
.model toanalog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=5n t_fall=5n)
@LOADS@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n @STOP@ 0 10n
wrdata @SCHEDULE@ @VECTORS@
echo "schedule_written = 1"
.endc
.end
