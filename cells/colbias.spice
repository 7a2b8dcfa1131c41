.subckt colbias vdd vss iref vbn vbnc vbp vbpc vcl vth sleep

* STANDBY
* sleep opens the 50 uA that feeds every line diode, so the lines and every tail hung from vbn stop. The reference
* unit, the divider and its filters stay on, so the slow nodes keep their levels through the array's sleep. sleep
* must fall 96 clocks (6 us) before pwr rises. vthref restarts from vcl through RTH and the vth buffer's input gate,
* and needs that long to come within about 0.1 mV of its awake level by the comparator edge (0.28 mV at ff with
* high resistors and capacitors).
XSLN sleep_b sleep vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ control inverter
XSLP sleep_b sleep vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSUP vbp sleep_b upd vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ about 200 Ohm, a few mV at 50 uA
XSPP vbp sleep_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ P lines off
XSNN vbn sleep vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ N lines and tails off

* REFERENCE
XMREF iref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ the N unit itself, takes iref
XMUP upd irefq vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=50 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 50 units, scales iref to 50 uA for the line diodes

* REFERENCE FILTER
* The mirrors pass the reference unit's noise to every line 50 times over, and through the sinks it was the largest
* part of the column's read noise, so the mirror gates see the reference through a 35 kHz low-pass.
XRF1 iref rf1 vss sky130_fd_pr__res_high_po_0p35 l=40   $ six divider units in series, about 220 kOhm
XRF2 rf1 rf2 vss sky130_fd_pr__res_high_po_0p35 l=40
XRF3 rf2 rf3 vss sky130_fd_pr__res_high_po_0p35 l=40
XRF4 rf3 rf4 vss sky130_fd_pr__res_high_po_0p35 l=40
XRF5 rf4 rf5 vss sky130_fd_pr__res_high_po_0p35 l=40
XRF6 rf5 irefq vss sky130_fd_pr__res_high_po_0p35 l=40
XCF1 irefq vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ four units of about 1.8 pF each make the 20 pF with the gates
XCF2 irefq vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF3 irefq vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF4 irefq vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* VBP LINE
XMPD vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=50 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 50 P units at 50 uA, same density as the unit, about 2 kOhm on the line

* VBN LINE
XMPN vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=50 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 50 uA into the vbn diodes
XMND vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=50 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 50 N units at 50 uA, gm/ID 12, about 1.6 kOhm on the line

* VBNC LINE
* The lower device runs in triode with its gate on vbnc, so its drop tracks the 0.25 V a unit keeps under a cascode of unit size.
XMPNC vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=50 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 50 uA into the cascode replica
XMNCA vbnc vbnc ncmid vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=50 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ replica of a unit-size cascode, body effect included
XMNCB ncmid vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 m=50 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ triode, length sets 0.25 V at ncmid

* VBPC LINE
* The vbpc level sits near 0.2 V at ss_cold, so its sink is a wide lvt mirror that saturates near 0.1 V.
XMPL lvd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=50 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 50 uA into the lvt diode
XMNLD lvd lvd vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 m=25 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ 0.2 uA/um, weak inversion, low saturation voltage
XMNLS vbpc lvd vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 m=25 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ copy of the lvt diode, sinks the P replica's 50 uA
XMPCB pcmid vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=12 m=50 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ triode, length sets 0.25 V under the replica cascode
XMPCA vbpc vbpc pcmid vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=50 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ replica of a unit-size P cascode

* DIVIDER
* Tap ratios give vcl = 4/9 vdd (0.8 V at 1.8 V) and the replica's well step of 2/9 vdd (0.4 V at 1.8 V).
XR1 vss rd1 vss sky130_fd_pr__res_high_po_0p35 l=40   $ about 37 kOhm a unit, 5 uA through the string
XR2 rd1 rd2 vss sky130_fd_pr__res_high_po_0p35 l=40
XR3 rd2 rd3 vss sky130_fd_pr__res_high_po_0p35 l=40
XR4 rd3 refcl vss sky130_fd_pr__res_high_po_0p35 l=40
XR5 refcl rd5 vss sky130_fd_pr__res_high_po_0p35 l=40
XR6 rd5 rd6 vss sky130_fd_pr__res_high_po_0p35 l=40
XR7 rd6 refwell vss sky130_fd_pr__res_high_po_0p35 l=40
XR8 refwell rd8 vss sky130_fd_pr__res_high_po_0p35 l=40
XR9 rd8 vdd vss sky130_fd_pr__res_high_po_0p35 l=40
XCRW refwell vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20   $ 0.8 pF, filters the replica's lower gate

* VCL REFERENCE FILTER
* vcl is frozen on every x node at a clamp opening and read again at S0 up to 4.4 us later, so only its noise above
* about 30 kHz survives the difference. The tap sees vcl's buffer through a 7 kHz low-pass.
XRV1 refcl rv1 vss sky130_fd_pr__res_high_po_0p35 l=200   $ about 185 kOhm a unit, 1.1 MOhm in all
XRV2 rv1 rv2 vss sky130_fd_pr__res_high_po_0p35 l=200
XRV3 rv2 rv3 vss sky130_fd_pr__res_high_po_0p35 l=200
XRV4 rv3 rv4 vss sky130_fd_pr__res_high_po_0p35 l=200
XRV5 rv4 rv5 vss sky130_fd_pr__res_high_po_0p35 l=200
XRV6 rv5 refclf vss sky130_fd_pr__res_high_po_0p35 l=200
XCV1 refclf vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50   $ four 5 pF units, 20 pF, kT/C of 14 uV
XCV2 refclf vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCV3 refclf vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCV4 refclf vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* REFERENCE AMPLIFIER
* The vcl buffer's input pair has about 4.5 pF of gate. Driven straight from the filter, a vcl kick moved the filter
* node by a few mV through that gate, and the 7 kHz filter took tens of us to forget it, so a small follower drives
* the pair and the filter sees only its 0.1 pF gate.
XRT1 rta1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=40 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 40 uA tail from vbn
XRI1 rrd refclf rta1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ filter input, 0.5 uA/um, gm near 0.4 mS
XRI2 refbuf refbuf rta1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ feedback input
XRL1 rrd rrd vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ mirror at 1 uA/um, gm/ID 10, under half the pair's gm
XRL2 refbuf rrd vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* REFERENCE TWIN
* The filter input's channel holds some 40 fC of gate charge, which left refclf as the follower woke and took the
* 7 kHz filter 22 us to forget, so vcl drifted through the row. A twin of the filter input takes over that charge
* while the follower sleeps, at the input's gate-source voltage and drain level. Its W/L is 3.2 times smaller, so it
* takes 6.25 uA, and its gate area was set in simulation to 1.25 times the input's, which leaves 0.1 mV of the kick
* at tt.
XRW1 rwd refclf rws vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 m=5 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ 50 um2, longer so that it holds the charge at a fraction of the current
XRWL rwd rwd vdd vdd sky130_fd_pr__pfet_01v8 w=6.25 l=1 ad=1.8125 as=1.8125 pd=13.08 ps=13.08   $ the mirror diode's density at 6.25 uA
XRWS rws sleep rwt vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ on only in standby
XRWT rwt irefq vss vss sky130_fd_pr__nfet_01v8 w=6.25 l=2 ad=1.8125 as=1.8125 pd=13.08 ps=13.08   $ 6.25 uA from the always-on reference
XRC1 vss refbuf vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 m=50 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ MOS capacitor near 37 pF, with the pair's gate 1.7 MHz, sets the follower's noise

* VCL BUFFER
* One stage into a large line capacitance, so the line is the dominant pole whatever the array adds to it (20 to
* 600 pF), and the buffer's own noise is the kT/C of about 0.5 nF.
XCT1 cta1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=1200 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 1.2 mA tail from vbn, slews 200 pC of clamp charge in about 0.2 us
XCI1 cd1 refbuf cta1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=200 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ reference input, 0.3 uA/um, weak inversion leaves the tail 0.2 V at ss_cold
XCI2 vcl vcl cta1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=200 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ feedback input, gm near 15 mS, 2.8 MHz into the parked array
XCL1 cd1 cd1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=60 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ mirror at 1 uA/um, gm/ID 13, its pole near 400 MHz
XCL2 vcl cd1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=60 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCD1 vss vcl vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 m=600 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ MOS decoupling near 0.44 nF, inverted at 0.75 V

* WELL REPLICA
* Two copies of the pixel's follower and select on column sinks, gates at the reset level (vdd) and one well lower.
XWFA vdd vdd wsa vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ the pixel follower
XWSA wsa vdd wca vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ the pixel select, on
XWKA wca vbnc wka vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ the column sink's cascode
XWMA wka vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ the column sink, 4 uA
XWFB vdd refwell wsb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWSB wsb vdd wcb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XWKB wcb vbnc wkb vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWMB wkb vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WELL STEP TO CURRENT
* The loop holds the top of RWS at the upper replica's column level, so RWS carries the replicas' difference. That
* current leaves the lower replica's follower about a quarter short of 4 uA, which shrinks the step by about 9 %,
* and RTH is sized with it.
XVT1 vta1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 2 uA tail
XVI1 vd1 wtop vta1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ top of RWS, fed back
XVI2 vgo wca vta1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ column level of the upper replica
XVL1 vd1 vd1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ mirror at P unit density
XVL2 vgo vd1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XVCC vg1 vdd sky130_fd_pr__cap_mim_m3_1 w=45 l=45   $ 4 pF, dominant pole of the loop, well under the pole at the top of RWS
XVP1 wtop vg1 vp1 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ carries the well current, near 1 uA
XVP2 vthref vg1 vp2 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ its copy into RTH, drain near the same level
* In standby both copies are cut at the source and vg1 floats on XVCC, so the loop wakes near its last state and no
* current reaches vcl through RTH. The sleeping pair would leak vg1 up by 0.4 V over the sleep, so vg1 is also cut
* from the pair. Switches at the drains moved vth - vcl by 0.36 mV, at the sources by 0.05 mV.
XVSG vgo sleep_b vg1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ small, so that its charge moves vg1 by about 0.1 mV
XVS1 vp1 sleep vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ long for low leakage, the same drop in both copies
XVS2 vp2 sleep vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRWS1 wtop rws1 vss sky130_fd_pr__res_high_po_0p35 l=40   $ nine units, RWS
XRWS2 rws1 rws2 vss sky130_fd_pr__res_high_po_0p35 l=40
XRWS3 rws2 rws3 vss sky130_fd_pr__res_high_po_0p35 l=40
XRWS4 rws3 rws4 vss sky130_fd_pr__res_high_po_0p35 l=40
XRWS5 rws4 rws5 vss sky130_fd_pr__res_high_po_0p35 l=40
XRWS6 rws5 rws6 vss sky130_fd_pr__res_high_po_0p35 l=40
XRWS7 rws6 rws7 vss sky130_fd_pr__res_high_po_0p35 l=40
XRWS8 rws7 rws8 vss sky130_fd_pr__res_high_po_0p35 l=40
XRWS9 rws8 wcb vss sky130_fd_pr__res_high_po_0p35 l=40

* BANK REPLICA
* RTH over RWS stands for the bank's gain k_eff from the column to x, so vthref sits a well above vcl as x_l does.
XRTH1 vthref rth1 vss sky130_fd_pr__res_high_po_0p35 l=44   $ seven units, RTH, each 1.1 of an RWS unit, which puts the trip's pd drop at 0.37 to 0.43 V from ff at 1.7 V to ff_hot
XRTH2 rth1 rth2 vss sky130_fd_pr__res_high_po_0p35 l=44
XRTH3 rth2 rth3 vss sky130_fd_pr__res_high_po_0p35 l=44
XRTH4 rth3 rth4 vss sky130_fd_pr__res_high_po_0p35 l=44
XRTH5 rth4 rth5 vss sky130_fd_pr__res_high_po_0p35 l=44
XRTH6 rth5 rth6 vss sky130_fd_pr__res_high_po_0p35 l=44
XRTH7 rth6 vcl vss sky130_fd_pr__res_high_po_0p35 l=44
XCTH vthref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF, filters the threshold

* VTH BUFFER
XTT1 tta1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=500 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 0.5 mA tail from vbn
XTI1 td1 vthref tta1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=80 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ reference input, weak inversion as in the vcl buffer
XTI2 vth vth tta1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=80 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ feedback input, gm near 6 mS, about 160 Ohm on the line
XTL1 td1 td1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=25 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ mirror at 1 uA/um
XTL2 vth td1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=25 ad=2.9 as=2.9 pd=20.58 ps=20.58
XTD1 vss vth vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 m=2000 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ MOS decoupling near 0.3 nF, short channels so that it still holds within the 1 ns that 320 comparators take to decide

.ends colbias
