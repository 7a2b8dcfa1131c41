.subckt ota vdd vss inp inn out vbp vbpc vbn vbnc pwr pwr_b orst orst_b vcl

* TAIL
XMT tsrc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 4 N units, 4 uA
XST tail pwr tsrc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ drain-side gate, under 10 mV at 4 uA

* INPUT PAIR
* lvt devices because nfet_01v8 at ss_cold would need 0.7 V of gate drive and leave no room for the tail at 0.75 V in.
XM1 fl inp tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ gm/ID 23 at 2 uA, 17 fF of gate keeps the bus small
XM2 fr inn tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ gm/ID 23 at 2 uA, 17 fF of gate keeps the bus small

* FOLDING SOURCES
XMPL psl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ 5 P units, 5 uA, above the 4 uA tail so a slewing side never starves
XMPR psr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ 5 P units, 5 uA
XSPL fl pwr_b psl vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ drain-side gate, about 10 mV at 5 uA
XSPR fr pwr_b psr vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ drain-side gate

* P CASCODES
XMCL ml vbpc fl vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ 3 units at 3 uA, unit density as vbpc assumes
XMCR out vbpc fr vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ 3 units at 3 uA

* N CASCODE MIRROR
XNCL ml vbnc nl vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ 3 units at 3 uA, unit density as vbnc assumes
XNCR out vbnc nr vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ 3 units at 3 uA
XNSL nl ml vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ low-voltage cascode mirror, 0.25 V across at 3 uA
XNSR nr ml vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ matches XNSL

* OUTPUT CAP
XCO out vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17   $ 0.6 pF, keeps 55 deg or more when the adc load is light

* INPUT RESET
XRN inp orst vcl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum size, bus settles in under 1 ns
XRP inp orst_b vcl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum size, balances the injection

.ends ota
