aurcol seam, the collected charge at which the comparator calls the long sample saturated

.include "benches/wire.spice"
.include "benches/breaks.spice"

* The default gmin of 1e-12 S across the kit photodiode draws pA, as much as a dark current.
.option gmin=1e-16
.option method=gear

.param tclk=62.5n
.param well=40000
.param qe=1.602177e-19
.param share=1
.param tstart=100n
.param trel={tstart+16*tclk}
.param trow={trel+48*tclk}
.param tdark={trow-8*tclk}
.param tlight={tdark-trel}
.param iph={share*well*qe/tlight}
.param tstop={trow+87*tclk}
.param tswing=100n
.param iswing=5n   $ 1 V in the 3.8 us before the row starts on the 18.9 fF node of ss_cold
.csparam tswing={tswing}
.csparam tclk={tclk}
.csparam trel={trel}
.csparam trow={trow}
.csparam tlight={tlight}
.csparam tstop={tstop}
.csparam wellq={well*qe}
.csparam idark_a={idark}
.csparam half={vdd/2}

.include "cells/column.spice"
.include "cells/core.spice"
.include "benches/photodiode.spice"
.include "build/copy319_column.spice"
.include "build/copy319_pixel3t.spice"
.include "build/copy15_pixel3t.spice"

* SUPPLIES
VDD vdd 0 {vdd}
VBIAS vddb 0 {vdd}

* REFERENCE CURRENT
IREF vddb iref 1u
RREF vddb iref 10meg
CREF iref 0 1p

* BIAS, ONE PER ARRAY
XBIAS vddb 0 iref vbn vbnc vbp vbpc vcl vth 0 colbias

* ROW LINES
* A frame reset, a long capture of 48 clocks lit for its first 40, then the row table up to the comparator strobe at
* clock 85. The light stops 8 clocks before bank L clamps, so no lit column ramps while vcl feeds the clamps.
.param r0={trow}
VRSTS rsts 0 PWL(0 0 {trel} 0 {trel+1n} {vdd}
+ {r0+17*tclk} {vdd} {r0+17*tclk+1n} 0 {r0+33*tclk} 0 {r0+33*tclk+1n} {vdd}
+ {r0+66*tclk} {vdd} {r0+66*tclk+1n} 0 {r0+82*tclk} 0 {r0+82*tclk+1n} {vdd})
VPWRS pwrs 0 PWL(0 0 {r0} 0 {r0+1n} {vdd} {r0+36*tclk} {vdd} {r0+36*tclk+1n} 0 {r0+49*tclk} 0 {r0+49*tclk+1n} {vdd})
VCLLS clls 0 PWL(0 0 {r0} 0 {r0+1n} {vdd} {r0+16*tclk} {vdd} {r0+16*tclk+1n} 0)
VHDLS hdls 0 PWL(0 0 {r0} 0 {r0+1n} {vdd} {r0+35*tclk} {vdd} {r0+35*tclk+1n} 0)
VCLSS clss 0 PWL(0 0 {r0+36*tclk} 0 {r0+36*tclk+1n} {vdd} {r0+65*tclk} {vdd} {r0+65*tclk+1n} 0)
VHDSS hdss 0 PWL(0 0 {r0+36*tclk} 0 {r0+36*tclk+1n} {vdd} {r0+84*tclk} {vdd} {r0+84*tclk+1n} 0)
VCMPS cmps 0 PWL(0 0 {r0+85*tclk} 0 {r0+85*tclk+1n} {vdd} {r0+86*tclk} {vdd} {r0+86*tclk+1n} 0)
VLIGHT win 0 PWL(0 0 {trel} 0 {trel+1n} 1 {tdark} 1 {tdark+1n} 0)

* RELEASE BREAKPOINTS
XBREAK1 0 release_breaks t={trel}
XBREAK2 0 release_breaks t={r0+33*tclk}
XBREAK3 0 release_breaks t={r0+82*tclk}
XBREAK4 0 release_breaks t={tswing}
VHI hi 0 {vdd}
VLO lo 0 0

* LINE DRIVERS, ONE PER ARRAY
.subckt driver in out out_b vdd vss
XB in vss vss vdd vdd out sky130_fd_sc_hd__buf_8
XI in vss vss vdd vdd out_b sky130_fd_sc_hd__inv_8
.ends driver
XDPWR pwrs pwr pwr_b vdd 0 driver
XDPARK pwrs park_b park vdd 0 driver
XDSEL pwrs sel sel_b vdd 0 driver
XDRST rsts rst_b rst vdd 0 driver
XDCLL clls cl_l cl_l_b vdd 0 driver
XDHDL hdls hd_l hd_l_b vdd 0 driver
XDCLS clss cl_s cl_s_b vdd 0 driver
XDHDS hdss hd_s hd_s_b vdd 0 driver
XDCMP cmps cmp cmp_b vdd 0 driver
XDORST hi orst orst_b vdd 0 driver
XDOFF lo off off_b vdd 0 driver
XSELOFF vdd 0 0 vdd vdd sel_idle sky130_fd_sc_hd__inv_1

* LIGHT
* The photodiode model's dark current runs throughout. The light has its own window and the model's taper.
.subckt light pd vss win iph=0
BLIGHT pd vss I = {iph} * v(win) * (1 - exp(-(v(pd,vss) + 0.18) / 0.02))
.ends light

* READ PIXEL AND 15 IDLE PIXELS
XPIX vdd 0 pd sel rst_b col pixel3t
XDARK pd 0 photo
XLIGHT pd 0 win light iph={iph}
XIDLE1 vdd 0 pdi sel_idle vdd col pixel3t
XIDLE2 vdd 0 pdi sel_idle vdd col pixel3t
XIDLE3 vdd 0 pdi sel_idle vdd col pixel3t
XIDLE4 vdd 0 pdi sel_idle vdd col pixel3t
XIDLE5 vdd 0 pdi sel_idle vdd col pixel3t
XIDLE6 vdd 0 pdi sel_idle vdd col pixel3t
XIDLE7 vdd 0 pdi sel_idle vdd col pixel3t
XIDLE8 vdd 0 pdi sel_idle vdd col pixel3t
XIDLE9 vdd 0 pdi sel_idle vdd col pixel3t
XIDLE10 vdd 0 pdi sel_idle vdd col pixel3t
XIDLE11 vdd 0 pdi sel_idle vdd col pixel3t
XIDLE12 vdd 0 pdi sel_idle vdd col pixel3t
XIDLE13 vdd 0 pdi sel_idle vdd col pixel3t
XIDLE14 vdd 0 pdi sel_idle vdd col pixel3t
XIDLE15 vdd 0 pdi sel_idle vdd col pixel3t
VIDLE pdi 0 1.2

* COLUMN UNDER TEST
XWIRE col 0 colwire
XCOL vdd 0 col bus aout x_l x_s sat vbn vbnc vbp vbpc vcl vth pwr pwr_b park
+ cl_l cl_l_b hd_l hd_l_b cl_s cl_s_b hd_s hd_s_b cmp orst orst_b off off column

* LINEAR SWING
* A copy of the read pixel on a column of its own, with its sink on the array's bias lines, is released at tswing and
* ramped down by a constant light, which gives the corner's linear column swing. Only the ramp before the row starts
* is judged, because the array's wake and sleep move the bias lines after it.
VRSTSW rstswsrc 0 PWL(0 0 {tswing} 0 {tswing+5n} {vdd})
RRSTSW rstswsrc rstsw 1k
XPIXSW vdd 0 pdsw hi rstsw colsw pixel3t
XPHSW pdsw 0 photo iph={iswing}
XIDLESW vdd 0 pdi sel_idle vdd colsw copy15_pixel3t
XSINKSW vdd 0 colsw vbn vbnc hi lo vcl colsink
XWIRESW colsw 0 colwire

* OTHER 319 COLUMNS
* Every other column reads a pixel with the same light, so all 320 comparators decide near their threshold together
* and their kickback lands on the shared vth line at once.
CWIREM colm 0 {319*240f}
XPIXM vdd 0 pdm sel rst_b colm copy319_pixel3t
XDARKM pdm 0 photo m=319
XLIGHTM pdm 0 win light iph={319*iph}
XCOLM vdd 0 colm busm aoutm x_lm x_sm satm vbn vbnc vbp vbpc vcl vth pwr pwr_b park
+ cl_l cl_l_b hd_l hd_l_b cl_s cl_s_b hd_s hd_s_b cmp orst orst_b off off copy319_column

.control
set num_threads=1
save x_l vth vcl sat pd col pdsw colsw
let t_strobe = trow + 85 * tclk
let t_before = t_strobe - 2e-9
let t_after = trow + 86.5 * tclk
let t_start = trel + 2 * tclk
let t_dark = trow - 8 * tclk
let drop_share = (t_dark - t_start) / tlight
echo "drop_share = $&drop_share"
let t_signal = trow + 16 * tclk
let t_reset = trow + 35 * tclk

* SEARCH
* Bisection on the lit share of the well, seven trials, each a fresh transient. Every trial is printed, and
* aurcol/seam.py takes the bracket, the trip and the margins from them.
let low = 0.6
let high = 1.4
echo "search_low = $&low"
echo "search_high = $&high"
echo "decision_level = $&half"
let count = 0
while count < 7
  let middle = (low + high) / 2
  let number = count + 1
  alterparam share = $&middle
  reset
  tran 2n $&tstop 0 4n
  meas tran held find v(x_l) at=$&t_before
  meas tran decided find v(sat) at=$&t_after
  meas tran start_pd find v(pd) at=$&t_start
  meas tran lit_pd find v(pd) at=$&t_dark
  meas tran signal_col find v(col) at=$&t_signal
  meas tran reset_col find v(col) at=$&t_reset
  echo "trial_share_$&number = $&middle"
  echo "trial_held_$&number = $&held"
  echo "trial_sat_$&number = $&decided"
  let lit_drop = start_pd - lit_pd
  echo "trial_drop_$&number = $&lit_drop"
  let excursion = reset_col - signal_col
  echo "trial_excursion_$&number = $&excursion"
  if decided > half
    let high = middle
  else
    let low = middle
  end
  unlet held decided start_pd lit_pd lit_drop signal_col reset_col excursion
  let count = count + 1
end
echo "trial_count = $&count"

* DARK CHARGE
* Collected charge counts the dark current from the frame release to cl_l, less the 2 clocks from the reset release
* to the hold, which CDS takes off. The node's own current, which the photodiode model adds at a fixed bias, is
* printed apart.
let dark_time = (trow + 16 * tclk - trel) - 2 * tclk
* The replica sits at a fixed bias, so its current at the end of the last trial serves the whole capture.
let node_a = @b.xdark.bnode[i]
echo "dark_current_a = $&idark_a"
echo "node_current_a = $&node_a"
echo "dark_time_s = $&dark_time"
echo "well_charge_c = $&wellq"

* LINES AT THE LAST STROBE
meas tran last_held find v(x_l) at=$&t_before
meas tran vth_level find v(vth) at=$&t_before
meas tran vcl_level find v(vcl) at=$&t_before
let t_end = t_strobe + tclk
meas tran vth_low min v(vth) from=$&t_strobe to=$&t_end
meas tran vth_high max v(vth) from=$&t_strobe to=$&t_end
meas tran x_l_low min v(x_l) from=$&t_strobe to=$&t_end
echo "last_held = $&last_held"
echo "vth_level = $&vth_level"
echo "vcl_level = $&vcl_level"
echo "vth_low = $&vth_low"
echo "vth_high = $&vth_high"
echo "x_l_low = $&x_l_low"

* LINEAR SWING
* The last trial's ramp, from where a bank would sample the reset level, two clocks after its release.
let swing_start = tswing + 2 * tclk
echo "swing_start_s = $&swing_start"
echo "swing_stop_s = $&trow"
set wr_singlescale
set wr_vecnames
wrdata seam_swing.txt v(pdsw) v(colsw)
.endc
.end
