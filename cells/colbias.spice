.subckt colbias vdd vss iref vbn vbnc vbp vbpc vcl vth

* REFERENCE
XMREF iref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ the N unit itself, takes iref
XMUP vbp irefq vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=50 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 50 units, scales iref to 50 uA for the line diodes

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
* Tap ratios 4:1:4 give vcl = 0.444 vdd and vth = 0.556 vdd, 0.8 V and 1.0 V at 1.8 V.
XR1 vss rd1 vss sky130_fd_pr__res_high_po_0p35 l=40   $ about 37 kOhm a unit, 5 uA through the string
XR2 rd1 rd2 vss sky130_fd_pr__res_high_po_0p35 l=40
XR3 rd2 rd3 vss sky130_fd_pr__res_high_po_0p35 l=40
XR4 rd3 refcl vss sky130_fd_pr__res_high_po_0p35 l=40
XR5 refcl refth vss sky130_fd_pr__res_high_po_0p35 l=40
XR6 refth rd6 vss sky130_fd_pr__res_high_po_0p35 l=40
XR7 rd6 rd7 vss sky130_fd_pr__res_high_po_0p35 l=40
XR8 rd7 rd8 vss sky130_fd_pr__res_high_po_0p35 l=40
XR9 rd8 vdd vss sky130_fd_pr__res_high_po_0p35 l=40
XCRC refcl vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20   $ 0.8 pF, filters the tap
XCRT refth vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20   $ 0.8 pF, filters the tap

* VCL BUFFER
XCT1 cta1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 2 uA tail from vbn
XCI1 cd1 vcl cta1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ feedback input, lvt pair at gm/ID 22 leaves 0.3 V for the tail
XCI2 cg1 refcl cta1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ reference input
XCL1 cd1 cd1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ mirror load at P unit density
XCL2 cg1 cd1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ mirror load
XCO1 vcl cg1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=64 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ 640 uA at gm/ID 14, 9 mS, puts the 288 pF output pole near 5 MHz
XCS1 vcl vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=640 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 640 uA sink from vbn, sets the sinking slew
XCC1 cg1 vcl sky130_fd_pr__cap_mim_m3_1 w=35 l=35   $ Miller 2.5 pF, loop crossover near 1.4 MHz, under the 288 pF output pole

* VTH BUFFER
XTT1 tta1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 2 uA tail from vbn
XTI1 td1 vth tta1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ feedback input, lvt pair at gm/ID 22
XTI2 tg1 refth tta1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ reference input
XTL1 td1 td1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ mirror load at unit density
XTL2 tg1 td1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ mirror load
XTO1 vth tg1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=32 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ 320 uA at gm/ID 14, 4.5 mS, about 250 Ohm above the loop crossover
XTS1 vth vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=320 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 320 uA sink from vbn
XTC1 tg1 vth sky130_fd_pr__cap_mim_m3_1 w=35 l=35 m=2   $ Miller 4.9 pF, crossover near 0.7 MHz, the vth line needs less speed than vcl

.ends colbias
