.subckt pixel3t vdd vss pd sel rst_b col

* PHOTODIODE
XPD vss pd sky130_fd_pr__photodiode area=9 perim=12   $ 3 um square, the smallest the deep-nwell rules allow, because its edge leakage sets the dark current
XCPD pd vss sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8   $ makes up the 16 fF node, placed over the transistors and not over the junction

* RESET
XMR pd rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ hard reset to vdd, l 0.5 because at minimum length its off current (5 pA at tt, 0.6 nA at ff 70 C) would outrun a dim pixel on silicon

* FOLLOWER AND SELECT
XSF vdd pd mid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ 10 uA/um at 4 uA, its overdrive keeps the select in triode at the reset level
XSEL mid sel col vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ wide so that it stays a switch with its gate at vdd and pd at vdd
.ends pixel3t
