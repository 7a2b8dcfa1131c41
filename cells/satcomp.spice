.subckt satcomp vdd vss inp inn clk clr sat

* TAIL
XT tail clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak tail near 15 uA keeps the pair in saturation while it integrates, for little kickback

* INPUT PAIR
XIP dip inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ WL 2 um2, because 30 mismatch samples of WL 0.5 gave 10.5 mV sigma; about 10 fF on the held node
XIN din inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ matched to XIP

* CROSS-COUPLED PAIR
XNP lop lon dip vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ four times the minimum area, its offset is only partly divided by the input gain
XNN lon lop din vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPP lop lon vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPN lon lop vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PRECHARGE
XRP1 lop clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ resets within a few ns, small clock load
XRN1 lon clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRP2 dip clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ input drains too, no memory between decisions
XRN2 din clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The tail would float between decisions and charge through the input pair, which drags the held x_l through
* the pair's gate over the 1.88 ms hold, so it is held at vdd too.
XRPT tail clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as the other precharge devices

* SR LATCH
* lop falls when inp wins and sets sat. The StrongARM outputs drive the bottom nfet of each stack, where
* the device sees 0 V on both ends in either latch state, so the latch does not load one side more.
XSP1 sat lop vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ NAND pull-up, drives one kit gate
XSP2 sat sat_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN2 sat sat_b sset vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ series pair at twice the width
XSN1 sset lop vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRP3 sat_b lon vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRP4 sat_b sat vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRN4 sat_b sat sres vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRN3 sres lon vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* CLEAR
* clr is high whenever the column is powered down, so the latch starts every row and every power-up with sat low.
XCLR sat clr vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ twice the NAND pull-up, the latch then holds sat low once clr falls
.ends satcomp
