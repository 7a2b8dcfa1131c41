.subckt pixel3t vdd vss pd sel rst_b col

* The 3 um nwell, its 1.27 um spacing to the reset pfet's nwell, the four transistors and their taps fit the 10 um
* pitch by the kit's nwell, diffusion and capm rules. This is a count against the rules, not a drawn cell.

* PHOTODIODE
XPD vss pd sky130_fd_pr__model__parasitic__diode_pd2nw area=9 perim=12   $ 3 um nwell square in the pwell, 0.06 fA at 27 C and 30 fA at 70 C out of pd
XCPD pd vss sky130_fd_pr__cap_mim_m3_1 w=2.07 l=2.07   $ makes up the 16 fF node at tt, placed over the transistors and not over the junction

* RESET
* The drain's STI edge leaks into pd from the vdd nwell (65 fA at ff and 70 C), more than the nwell junction takes
* out, so the drain is the smallest contacted one. A longer channel cuts the off current but kicks pd further above
* vdd at release, where the forward-biased drain then drains the short capture: at ff_hot, l 0.5 leaves 3.4 % of
* the well in a dark short capture and l 1 leaves 6.6 %, for 43 and 32 fA of inflow 0.1 V below vdd.
XMR pd rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ hard reset to vdd, smallest drain, l 0.5 for the least dark charge over a capture

* FOLLOWER AND SELECT
XSF vdd pd mid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ 10 uA/um at 4 uA, its overdrive keeps the select in triode at the reset level
XSEL mid sel col vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ wide so that it stays a switch with its gate at vdd and pd at vdd
.ends pixel3t
