.subckt colsink vdd vss col vbn vbnc pwr park vcl

* SINK
XM1 d1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ four N units, 4 uA from the 1 uA unit on vbn
XM2 d2 vbnc d1 vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ four units of the cascode that the vbnc replica assumes, 0.25 V left across XM1

* POWER-DOWN SWITCH
* The switch sits on the drain side so that XM1 and XM2 keep their channels while off and wake without drawing charge from vbn or vbnc.
XSW col pwr d2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ about 2 kOhm, under 10 mV at 4 uA

* PARK SWITCH
XPK col park vcl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ holds col at vcl while the sink is off
* COLUMN BAND LIMIT
* The banks sample the column through their hold switches, so its bandwidth sets the read noise of sink and follower.
XCB col vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6   $ 0.5 pF, column noise from 294 to 247 uV at ff_hot, column settles within the 2 clocks after a reset release
.ends colsink
