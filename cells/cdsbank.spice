.subckt cdsbank vdd vss col x bus vcl cl cl_b hd hd_b out out_b

* HOLD SWITCH
XHN col hd side vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ lvt, because at ss_cold near 0.8 V neither nfet_01v8 nor pfet_01v8 conducts; about 20 kOhm, C_C settles in tens of ns
XHP col hd_b side vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ equal to the nfet so that channel charge cancels

* COUPLING CAPACITOR C_C
XCC1 x side sky130_fd_pr__cap_mim_m3_1 w=5 l=14.8   $ 150 fF unit, top plate on the held node, 5 um wide so that a vss metal3 guard beside the held nodes' edge lanes keeps 1.34 um from every plate (capm.11)
XCC2 x side sky130_fd_pr__cap_mim_m3_1 w=5 l=14.8
XCC3 x side sky130_fd_pr__cap_mim_m3_1 w=5 l=14.8
XCC4 x side sky130_fd_pr__cap_mim_m3_1 w=5 l=14.8

* HOLD CAPACITOR C_H
XCH1 x vss sky130_fd_pr__cap_mim_m3_1 w=5 l=14.8
XCH2 x vss sky130_fd_pr__cap_mim_m3_1 w=5 l=14.8

* CLAMP SWITCH
XCN x cl vcl vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ smallest lvt for least injection, lvt to conduct at vcl at ss_cold
XCP x cl_b vcl vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ symmetric with the nfet

* OUTPUT SWITCH
XON x out bus vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ 300 fF into 30 fF settles in tens of ns, lvt for ss_cold
XOP x out_b bus vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ carries a saturated x near 1.5 V

* LEAKAGE BALANCE
* The kit's n+ junctions leak several times more than its p+ junctions, so the three switches' n+ drains pull the held
* node down by about 1.3 mV over the 1.88 ms hold at 70 C. The p+ drain of an off pfet returns that current from its
* nwell. Its source is on vdd: with both diffusions on x, Magic gave the device the whole p+ area of the node.
XLB x vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.504 as=0.1323 pd=3.24 ps=1.47   $ drain 1.2 um long for the 187 fA that 0.42 um2 on both sides gave at ff_hot; l=1 keeps the channel near 2 fA
.ends cdsbank
