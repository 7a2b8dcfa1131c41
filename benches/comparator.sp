saturation comparator decision at 5 mV overdrive

.param vth=1.0
.param overdrive=5m
.param tclk=62.5n

* SUPPLIES
VDD vdd 0 {vdd}

* SAMPLED THRESHOLD
* The core samples vth onto two MIM units as bank L holds, so inn is a held node like inp.
VTH vthsrc 0 {vth}
RTH vthsrc inn 100k
XT1 inn 0 sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
XT2 inn 0 sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6

* HELD INPUT NODE
* A holding bank leaves only C_H on x_l, because C_C floats on the col side.
VIN insrc 0 PWL(0 {vth-overdrive} 0.65u {vth-overdrive} 0.651u {vth+overdrive} 1.15u {vth+overdrive} 1.151u {vth-overdrive})
RIN insrc inp 100k
XH1 inp 0 sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
XH2 inp 0 sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6

* CLOCK
* One-clock pulses at 0.5, 1.0 and 1.5 us. The first only sets a known state.
VCK ckin 0 PWL(0 0 0.5u 0 0.501u {vdd} {0.5u+tclk} {vdd} {0.501u+tclk} 0
+ 1.0u 0 1.001u {vdd} {1.0u+tclk} {vdd} {1.001u+tclk} 0
+ 1.5u 0 1.501u {vdd} {1.5u+tclk} {vdd} {1.501u+tclk} 0)
XCK ckin 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
XDUT vdd 0 inp inn clk 0 sat satcomp

* LOAD
XLD sat 0 0 vdd vdd satload sky130_fd_sc_hd__inv_2

.control
set num_threads=1
save v(clk) v(sat) v(inp) v(inn) v(vdd)
tran 10p 1.6u 0 20p
let half = v(vdd)[0]/2
let t_high = 1.0u + 62.5n
let t_low = 1.5u + 62.5n
meas tran clk_up when v(clk)=$&half rise=1 from=0.9u
meas tran sat_up when v(sat)=$&half rise=1 from=0.9u
meas tran clk_down when v(clk)=$&half rise=1 from=1.4u
meas tran sat_down when v(sat)=$&half fall=1 from=1.4u
meas tran sat_high find v(sat) at=$&t_high
meas tran sat_low find v(sat) at=$&t_low
let rise_ns = (sat_up - clk_up)*1e9
let fall_ns = (sat_down - clk_down)*1e9
let worst = rise_ns
if fall_ns gt rise_ns
  let worst = fall_ns
end
let ok = (sat_high gt half) & (sat_low lt half) & (rise_ns gt 0) & (fall_ns gt 0) & (worst lt 62.5)
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "decision_ns = $&worst"
echo "correct = $&ok"
.endc
.end
