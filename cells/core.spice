.subckt core vdd vss col x_l x_s bus vcl vth cl_l cl_l_b hd_l hd_l_b cl_s cl_s_b hd_s hd_s_b out_l out_l_b out_s out_s_b cmp pwr_b sat

* BANKS
XL vdd vss col x_l bus vcl cl_l cl_l_b hd_l hd_l_b out_l out_l_b cdsbank
XS vdd vss col x_s bus vcl cl_s cl_s_b hd_s hd_s_b out_s out_s_b cdsbank

* THRESHOLD SAMPLE
* vth is sampled onto a copy of C_H as bank L holds, so both comparator inputs are held nodes of equal capacitance and
* the decision's kickback is common-mode. The shared vth line then sees no comparator while 320 of them decide.
XVN vth hd_l vth_s vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ copy of the bank's hold switch
XVP vth hd_l_b vth_s vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCV1 vth_s vss sky130_fd_pr__cap_mim_m3_1 w=5 l=14.8   $ two units, as C_H
XCV2 vth_s vss sky130_fd_pr__cap_mim_m3_1 w=5 l=14.8

* SATURATION COMPARATOR
XC vdd vss x_l vth_s cmp pwr_b sat satcomp

* DUMMY INPUT ON X_S
* The copy keeps the comparator's reset bias (drain at vdd, source on an off tail), so x_s sees the same gate load as x_l.
XDI vdd x_s dtail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ copy of the input device
XDT dtail vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ copy of the tail, held off
.ends core
