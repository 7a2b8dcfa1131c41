saturation comparator input offset, found with a slow ramp across the threshold

.param vth=1.0
.param tclk=25n
.param span=40m
.param clocks=80
.csparam vth={vth}

* SUPPLIES
VDD vdd 0 {vdd}

* SAMPLED THRESHOLD
* The core samples vth onto two MIM units as bank L holds, so inn is a held node like inp. Both sources settle their
* node within a few ns, so each decision starts from the source levels and the offset is read on the sources.
VTH vthsrc 0 {vth}
RTH vthsrc inn 10k
XT1 inn 0 sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
XT2 inn 0 sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6

* HELD INPUT NODE
* The input rises by span/clocks between decisions, 0.5 mV, which sets the resolution of the offset.
VIN insrc 0 PWL(0 {vth-span/2} {clocks*tclk} {vth+span/2})
RIN insrc inp 10k
XH1 inp 0 sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
XH2 inp 0 sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6

* CLOCK
* Half of every 25 ns clock high, so every clock makes a fresh decision at 2.5 times the row clock rate.
VCK ckin 0 PULSE(0 {vdd} {tclk/4} 1n 1n {tclk/2-1n} {tclk})
XCK ckin 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
* The clear input holds sat low for the first clock, as the powered-down column does.
VCLR clrin 0 PWL(0 {vdd} {tclk} {vdd} {tclk+1n} 0)
XCLR clrin 0 0 vdd vdd clr sky130_fd_sc_hd__buf_2
XDUT vdd 0 inp inn clk clr sat satcomp
XLD sat 0 0 vdd vdd satload sky130_fd_sc_hd__inv_2

.control
set num_threads=1
save v(sat) v(insrc) v(vthsrc) v(vdd)
tran 50p 2.1u 0 100p
let half = v(vdd)[0]/2
meas tran t_flip when v(sat)=$&half rise=1 from=50n
meas tran vin_flip find v(insrc) at=t_flip
meas tran vth_flip find v(vthsrc) at=t_flip
let offset = 1e3*(vin_flip - vth_flip)
echo "offset_mv = $&offset"
.endc
.end
